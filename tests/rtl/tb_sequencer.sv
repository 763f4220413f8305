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
    string      section = "power-up reset";

    task automatic fail(input string what);
        failures++;
        if (failures <= 20)
            $display("%0d ns, %s: cycle %0d frame %0d: %s", $time, section, cycle, frame, what);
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

    // COVERAGE OF THE MODE CHANGES
    bit         toggling = 0, changing_sel = 0;
    int         toggled_frames [2];    // by the TEST_MODE level taken at cycle 0
    bit  [47:0] sel_pairs = '0;        // phase of the frame, previous code, code
    int         sampled_sel = -1;
    int         tester_cycle = 0;      // tester's frame count, which runs on while RST_N is low
    bit  [29:0] assert_positions = '0, release_positions = '0, hold_lengths = '0;

    task automatic cover_edge();
        int phase;

        tester_cycle = (position >= 0) ? cycle : (tester_cycle + 1) % FRAME;
        if (position < 0) begin
            sampled_sel = -1;
            return;
        end

        if (toggling && cycle == 12)
            toggled_frames[frame_test]++;

        phase = cycle / 10;
        if (changing_sel && sampled_sel >= 0 && sampled_sel != col_sel)
            sel_pairs[16 * phase + 4 * sampled_sel + col_sel] = 1;
        sampled_sel = col_sel;
    endtask

    // Sample a quarter period after the rising edge, well clear of the falling edge where inputs move.
    always @(posedge clk) begin
        #(PERIOD / 4);
        check_outputs();
        cover_edge();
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

    // Hold RST_N low for a number of falling edges and note where the tester's frame stands.
    task automatic hold_reset(input int edges);
        @(negedge clk);
        #(PERIOD / 5) rst_n = 0;
        assert_positions[tester_cycle] = 1;
        hold_lengths[edges - 1] = 1;
        repeat (edges) @(negedge clk);
        release_positions[tester_cycle] = 1;
        rst_n = 1;
    endtask

    task automatic run_to_cycle(input int target);
        do @(negedge clk); while (next_cycle() != target);
    endtask

    // repeated columns within one window
    localparam bit [39:0] PATTERN = 40'b00_00_00_01_01_01_00_00_10_10_11_11_10_10_01_01_00_11_11_11;

    // every ordered pair of different codes, as one closed walk
    localparam bit [23:0] WALK = 24'b00_01_00_10_00_11_01_10_01_11_10_11;
    int walk_step = 0;

    task automatic step(input int mode);
        @(negedge clk);
        case (mode)
            0: col_sel = window_index() / 5;
            1: col_sel = window_index() % 2;
            2: col_sel = (window_index() / 2) % 2;
            3: col_sel = (window_index() < 20) ? PATTERN[39 - 2 * window_index() -: 2] : 2'd0;
            4: if (draw(3) == 0) col_sel = draw(4);
            5: begin
                col_sel = WALK[23 - 2 * walk_step -: 2];
                walk_step = (walk_step + 1) % 12;
            end
        endcase
    endtask

    task automatic run_frames(input int frames, input int mode);
        repeat (frames * FRAME)
            step(mode);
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
        section = "normal frames";
        run_frames(3, 0);

        // COL_SEL alternating every cycle, every two cycles, and a repeated pattern
        section = "COL_SEL patterns";
        run_frames(2, 1);
        run_frames(2, 2);
        run_frames(2, 3);

        // test mode for nine frames with TEST_MODE held
        section = "TEST_MODE held";
        run_to_cycle(5);
        test_mode = 1;
        run_frames(9, 0);

        // TEST_MODE toggling away from cycle 0, high at cycle 0
        section = "TEST_MODE random";
        repeat (4 * FRAME) begin
            @(negedge clk);
            test_mode = (next_cycle() == 0) ? 1 : draw(2);
        end

        // TEST_MODE toggling away from cycle 0, low at cycle 0
        repeat (4 * FRAME) begin
            @(negedge clk);
            test_mode = (next_cycle() == 0) ? 0 : draw(2);
        end

        // TEST_MODE toggled at every edge
        // A frame has an even number of cycles, so one edge between the two runs keeps its level to bring the
        // other level onto cycle 0.
        section = "TEST_MODE every cycle";
        toggling = 1;
        repeat (2) begin
            repeat (4 * FRAME) begin
                step(0);
                test_mode = ~test_mode;
            end
            step(0);
        end
        toggling = 0;

        // a new COL_SEL code at every edge, then held codes again
        section = "COL_SEL every cycle";
        test_mode = 1;
        changing_sel = 1;
        run_frames(4, 5);
        changing_sel = 0;
        run_frames(2, 0);

        // RST_N asserted mid-frame: reset phase, acquisition with an injection pending, readout
        section = "mid-frame resets";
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
        section = "short reset pulse";
        run_to_cycle(13);
        #(PERIOD / 5) rst_n = 0;
        #10 rst_n = 1;
        mid_frame_resets++;
        run_frames(2, 0);

        // RST_N asserted at every cycle and released at every cycle of the tester's frame
        // Because 17 and 30 have no common factor, each pass releases once at every position, and the two passes
        // between them hold RST_N low for every length from 1 to 30 cycles. The first pass reads every column in
        // test frames and the second draws TEST_MODE and COL_SEL. COL_SEL at the release steps through the four
        // codes from one case to the next.
        section = "reset sweep";
        for (int index = 0; index < 2 * FRAME; index++) begin
            int pass, assert_at, release_at;

            pass = index / FRAME;
            assert_at = index % FRAME;
            release_at = (17 * assert_at + 1 + pass) % FRAME;
            test_mode = (pass == 0) ? 1 : draw(2);
            do step((pass == 0) ? 0 : 4); while (next_cycle() != assert_at);
            hold_reset((release_at - assert_at + FRAME - 1) % FRAME + 1);
            col_sel = index % 4;
            mid_frame_resets++;
        end
        run_frames(1, 0);

        // random COL_SEL and TEST_MODE with rare resets
        section = "random";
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
        section = "coverage";
        if (test_frames < 8)
            fail($sformatf("only %0d test frames ran", test_frames));
        for (int k = 0; k < 4; k++)
            if (injections[k] < 2)
                fail($sformatf("column %0d injected only %0d times", k, injections[k]));
        if (!reset_seen)
            fail("no reset was asserted");
        if (toggled_frames[0] < 3 || toggled_frames[1] < 3)
            fail($sformatf("TEST_MODE toggling latched %0d normal and %0d test frames", toggled_frames[0],
                           toggled_frames[1]));
        if ($countones(sel_pairs) != 36)
            fail($sformatf("COL_SEL changes met only %0d of 36 pairs and phases", $countones(sel_pairs)));
        if (assert_positions != '1 || release_positions != '1 || hold_lengths != '1)
            fail($sformatf("reset sweep met %0d assertion positions, %0d release positions, %0d hold lengths",
                           $countones(assert_positions), $countones(release_positions), $countones(hold_lengths)));

        unknown_outputs = $countones(unknown_mask);
        $display("checks = %0d", checks);
        $display("test_frames = %0d", test_frames);
        $display("mid_frame_resets = %0d", mid_frame_resets);
        $display("toggled_normal_frames = %0d", toggled_frames[0]);
        $display("toggled_test_frames = %0d", toggled_frames[1]);
        $display("col_sel_pairs = %0d", $countones(sel_pairs));
        $display("reset_assert_positions = %0d", $countones(assert_positions));
        $display("reset_release_positions = %0d", $countones(release_positions));
        $display("reset_hold_lengths = %0d", $countones(hold_lengths));
        $display("failures = %0d", failures);
        $display("unknown_outputs = %0d", unknown_outputs);
        // A failing check ends the run normally, so that the counts above are read as figures. Only a run that
        // cannot complete exits with an error.
        if (failures != 0 || unknown_outputs != 0)
            $display("sequencer bench failed");
        $finish;
    end

endmodule
