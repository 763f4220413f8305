// Frame sequencer for the four-pixel readout channel.

module sequencer (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       test_mode,
    input  logic [1:0] col_sel,
    output logic       rst,
    output logic       preset,
    output logic       sample,
    output logic       prech,
    output logic [3:0] col_en,
    output logic [3:0] tp_hi
);

    localparam logic [4:0] LAST_CYCLE    = 5'd29;
    localparam logic [4:0] RESET_END     = 5'd9;
    localparam logic [4:0] SAMPLE_START  = 5'd11;
    localparam logic [4:0] SAMPLE_END    = 5'd19;
    localparam logic [4:0] WINDOW_START  = 5'd20;
    localparam logic [4:0] PULSE_RETURN  = 5'd2;
    localparam logic [4:0] PULSE_STEP    = 5'd12;

    // FRAME STATE
    logic [4:0] cycle;        // cycle now on the outputs
    logic [1:0] frame;        // frame number mod 4
    logic       restarting;   // first edge after RST_N release
    logic       test_active;  // TEST_MODE taken at cycle 0
    logic [1:0] last_sel;     // COL_SEL of the previous active cycle
    logic [3:0] read_done;    // columns already connected in this window

    // NEXT CYCLE DECODE
    logic [4:0] next_cycle;
    logic       next_active;
    logic       next_window_start;
    logic       next_test_active;
    logic       connect;

    always_comb begin
        if (restarting || cycle == LAST_CYCLE)
            next_cycle = 5'd0;
        else
            next_cycle = cycle + 5'd1;

        next_active = (next_cycle <= RESET_END) || (next_cycle >= WINDOW_START);
        next_window_start = restarting || (next_cycle == WINDOW_START);
        next_test_active = (next_cycle == 5'd0) ? test_mode : test_active;

        connect = next_active && !next_window_start && (col_sel == last_sel)
                  && (!read_done[col_sel] || col_en[col_sel]);
    end

    // REGISTERED OUTPUTS
    // Every output comes straight from a flop to keep decode glitches off the analog switches.
    // RST_N has no synchroniser because the tester releases it on the falling clock edge.
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            cycle       <= LAST_CYCLE;
            frame       <= 2'd0;
            restarting  <= 1'b1;
            test_active <= 1'b0;
            last_sel    <= 2'd0;
            read_done   <= 4'b0000;
            rst         <= 1'b1;
            preset      <= 1'b0;
            sample      <= 1'b0;
            prech       <= 1'b1;
            col_en      <= 4'b0000;
            tp_hi       <= 4'b0000;
        end else begin
            cycle       <= next_cycle;
            restarting  <= 1'b0;
            test_active <= next_test_active;
            if (next_cycle == 5'd0 && !restarting)
                frame <= frame + 2'd1;

            // phases
            rst    <= (next_cycle <= RESET_END);
            preset <= (next_cycle == 5'd0);
            sample <= (next_cycle >= SAMPLE_START) && (next_cycle <= SAMPLE_END);

            // column mux
            last_sel <= col_sel;
            if (next_window_start)
                read_done <= 4'b0000;
            else if (connect)
                read_done[col_sel] <= 1'b1;
            prech  <= !connect;
            col_en <= connect ? (4'b0001 << col_sel) : 4'b0000;

            // test pulse
            // TP_HI rises only at cycle 2, where the soft reset is running and clears the rising step.
            if (next_cycle == PULSE_RETURN)
                tp_hi <= {4{next_test_active}};
            else if (next_cycle == PULSE_STEP && test_active)
                tp_hi[frame] <= 1'b0;
        end
    end

endmodule
