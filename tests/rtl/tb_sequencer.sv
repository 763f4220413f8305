`timescale 1ns / 1ps

module tb_sequencer;

    localparam int PERIOD = 100;
    localparam int FRAME = 30;
    localparam int SEED = 1;

    logic       clk = 1'b0;
    logic       rst_n = 1'b1;
    logic       test_mode = 1'b0;
    logic [1:0] col_sel = 2'd0;
    logic       rst, preset, sample, prech;
    logic [3:0] col_en, tp_hi;

    sequencer dut (
        .clk       (clk),
        .rst_n     (rst_n),
        .test_mode (test_mode),
        .col_sel   (col_sel),
        .rst       (rst),
        .preset    (preset),
        .sample    (sample),
        .prech     (prech),
        .col_en    (col_en),
        .tp_hi     (tp_hi)
    );

    always #(PERIOD / 2) clk = ~clk;

    // REFERENCE MODEL
    bit         model_valid = 0;   // set by the first reset
    int         position = -1;     // cycles since the frame restarted, -1 while in reset
    int         cycle = -1, frame = 0;
    bit         frame_test, previous_test;
    int         previous_sel;
    int         connected;
    bit   [3:0] window_reads;
    logic       expect_rst, expect_preset, expect_sample, expect_prech;
    logic [3:0] expect_col_en, expect_tp_hi;

    task automatic model_reset();
        model_valid = 1;
        position = -1;
        cycle = -1;
        frame = 0;
        frame_test = 0;
        previous_test = 0;
        connected = -1;
        expect_rst = 1;
        expect_preset = 0;
        expect_sample = 0;
        expect_prech = 1;
        expect_col_en = 4'b0000;
        expect_tp_hi = 4'b0000;
    endtask

    task automatic model_step();
        bit in_window, fresh_window;

        position++;
        cycle = position % FRAME;
        frame = position / FRAME;

        if (cycle == 0) begin
            previous_test = (frame == 0) ? 0 : frame_test;
            frame_test = test_mode;
        end

        expect_rst = (cycle < 10);
        expect_preset = (cycle == 0);
        expect_sample = (cycle >= 11 && cycle <= 19);

        // column mux
        in_window = (cycle < 10) || (cycle >= 20);
        fresh_window = (cycle == 20) || (position == 0);
        if (fresh_window)
            window_reads = 4'b0000;
        if (!in_window || fresh_window || col_sel != previous_sel)
            connected = -1;
        else if (connected != col_sel && !window_reads[col_sel]) begin
            connected = col_sel;
            window_reads[col_sel] = 1;
        end else if (connected != col_sel)
            connected = -1;
        previous_sel = col_sel;
        expect_prech = (connected < 0);
        expect_col_en = (connected < 0) ? 4'b0000 : 4'b0001 << connected;

        // test pulse, high from cycle 2 of a test frame and low in its own column from cycle 12
        if (cycle < 2)
            expect_tp_hi = previous_test ? ~(4'b0001 << ((frame - 1) % 4)) : 4'b0000;
        else if (!frame_test)
            expect_tp_hi = 4'b0000;
        else if (cycle < 12)
            expect_tp_hi = 4'b1111;
        else
            expect_tp_hi = ~(4'b0001 << (frame % 4));
    endtask

    always @(posedge clk)
        if (rst_n && model_valid)
            model_step();

    always @(negedge rst_n)
        model_reset();

    // CHECKS
    int         failures = 0;
    int         unknown_outputs = 0;
    bit         reset_seen = 0;
    bit  [11:0] unknown_mask = '0;
    int         connections [4];
    logic [3:0] last_col_en = 4'b0000;
    logic [3:0] last_tp_hi = 4'b0000;
    int         checks = 0, test_frames = 0, injections [4], mid_frame_resets = 0;

    task automatic fail(input string what);
        failures++;
        if (failures <= 20)
            $display("%0d ns: cycle %0d frame %0d: %s", $time, cycle, frame, what);
    endtask

    task automatic compare(input string name, input logic actual, input logic expected);
        if (actual !== expected)
            fail($sformatf("%s is %b, expected %b", name, actual, expected));
    endtask

    task automatic compare_vector(input string name, input logic [3:0] actual, input logic [3:0] expected);
        if (actual !== expected)
            fail($sformatf("%s is %b, expected %b", name, actual, expected));
    endtask

    task automatic check_outputs();
        logic [11:0] outputs;

        if (!model_valid)
            return;
        outputs = {tp_hi, col_en, prech, sample, preset, rst};
        checks++;
        for (int i = 0; i < 12; i++)
            if ($isunknown(outputs[i]))
                unknown_mask[i] = 1;

        compare("RST", rst, expect_rst);
        compare("PRESET", preset, expect_preset);
        compare("SAMPLE", sample, expect_sample);
        compare("PRECH", prech, expect_prech);
        compare_vector("COL_EN", col_en, expect_col_en);
        compare_vector("TP_HI", tp_hi, expect_tp_hi);

        // rules that hold whatever the model says
        if (!$onehot0(col_en))
            fail($sformatf("COL_EN %b has more than one column", col_en));
        if (prech !== (col_en == 4'b0000))
            fail("PRECH disagrees with COL_EN");
        if (rst && sample)
            fail("SAMPLE high in reset");
        if (preset && !rst)
            fail("PRESET high outside reset");
        if (cycle == 20 || position == 0)
            for (int k = 0; k < 4; k++)
                connections[k] = 0;
        for (int k = 0; k < 4; k++) begin
            if (col_en[k] && !last_col_en[k]) begin
                connections[k] += 1;
                if (connections[k] > 1)
                    fail($sformatf("column %0d connected twice in one window", k));
            end
            if (tp_hi[k] && !last_tp_hi[k] && !rst)
                fail($sformatf("TP_HI[%0d] rises outside reset", k));
            if (!tp_hi[k] && last_tp_hi[k] && cycle == 12)
                injections[k]++;
        end
        if (cycle == 12 && frame_test)
            test_frames++;
        last_col_en = col_en;
        last_tp_hi = tp_hi;
    endtask

    // Sample a quarter period after the rising edge, well clear of the falling edge where inputs move.
    always @(posedge clk) begin
        #(PERIOD / 4);
        check_outputs();
    end

    // Asynchronous assertion must reach the outputs without a clock edge.
    always @(negedge rst_n) begin
        #1;
        reset_seen = 1;
        check_outputs();
    end

    // STIMULUS
    int seed = SEED;

    function automatic int draw(input int range);
        return $unsigned($random(seed)) % range;
    endfunction

    function automatic int next_cycle();
        return (position < 0) ? 0 : (position + 1) % FRAME;
    endfunction

    function automatic int window_index();
        return (next_cycle() + FRAME - 20) % FRAME;
    endfunction

    task automatic restart();
        @(negedge clk);
        #(PERIOD / 5) rst_n = 0;
        @(negedge clk) rst_n = 1;
    endtask

    task automatic run_to_cycle(input int target);
        do @(negedge clk); while (next_cycle() != target);
    endtask

    // repeated columns within one window
    localparam bit [39:0] PATTERN = 40'b00_00_00_01_01_01_00_00_10_10_11_11_10_10_01_01_00_11_11_11;

    task automatic run_frames(input int frames, input int mode);
        repeat (frames * FRAME) begin
            @(negedge clk);
            case (mode)
                0: col_sel = window_index() / 5;
                1: col_sel = window_index() % 2;
                2: col_sel = (window_index() / 2) % 2;
                3: col_sel = (window_index() < 20) ? PATTERN[39 - 2 * window_index() -: 2] : 2'd0;
                4: if (draw(3) == 0) col_sel = draw(4);
            endcase
        end
    endtask

    initial begin
        for (int k = 0; k < 4; k++) begin
            injections[k] = 0;
            connections[k] = 0;
        end

        // reset test from power-up, asserted between clock edges
        repeat (3) @(negedge clk);
        #(PERIOD / 5) rst_n = 0;
        repeat (2) @(negedge clk);
        rst_n = 1;

        // normal frames, each column read once per window
        run_frames(3, 0);

        // COL_SEL alternating every cycle, every two cycles, and a repeated pattern
        run_frames(2, 1);
        run_frames(2, 2);
        run_frames(2, 3);

        // test mode for nine frames with TEST_MODE held
        run_to_cycle(5);
        test_mode = 1;
        run_frames(9, 0);

        // TEST_MODE toggling away from cycle 0, high at cycle 0
        repeat (4 * FRAME) begin
            @(negedge clk);
            test_mode = (next_cycle() == 0) ? 1 : draw(2);
        end

        // TEST_MODE toggling away from cycle 0, low at cycle 0
        repeat (4 * FRAME) begin
            @(negedge clk);
            test_mode = (next_cycle() == 0) ? 0 : draw(2);
        end

        // RST_N asserted mid-frame: reset phase, acquisition with an injection pending, readout
        test_mode = 1;
        run_frames(2, 0);
        run_to_cycle(6);
        restart();
        mid_frame_resets++;
        run_frames(2, 0);
        run_to_cycle(15);
        restart();
        mid_frame_resets++;
        run_frames(2, 0);
        run_to_cycle(24);
        restart();
        mid_frame_resets++;
        run_frames(1, 0);

        // a 10 ns RST_N pulse between the clock edges
        run_to_cycle(13);
        #(PERIOD / 5) rst_n = 0;
        #10 rst_n = 1;
        mid_frame_resets++;
        run_frames(2, 0);

        // random COL_SEL and TEST_MODE with rare resets
        repeat (40) begin
            test_mode = draw(2);
            run_frames(1, 4);
            if (draw(8) == 0) begin
                run_to_cycle(draw(FRAME));
                restart();
                mid_frame_resets++;
            end
        end
        test_mode = 0;
        run_frames(1, 0);

        // coverage of the run itself
        if (test_frames < 8)
            fail($sformatf("only %0d test frames ran", test_frames));
        for (int k = 0; k < 4; k++)
            if (injections[k] < 2)
                fail($sformatf("column %0d injected only %0d times", k, injections[k]));
        if (!reset_seen)
            fail("no reset was asserted");

        unknown_outputs = $countones(unknown_mask);
        $display("checks = %0d", checks);
        $display("test_frames = %0d", test_frames);
        $display("mid_frame_resets = %0d", mid_frame_resets);
        $display("failures = %0d", failures);
        $display("unknown_outputs = %0d", unknown_outputs);
        if (failures != 0 || unknown_outputs != 0)
            $fatal(1, "sequencer bench failed");
        $finish;
    end

endmodule
