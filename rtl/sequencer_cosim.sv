// Single-vector wrapper of the sequencer for d_cosim with Icarus.

`timescale 1ns / 1ps

module sequencer_cosim (
    input  logic [4:0]  digital_in,   // {col_sel[1:0], test_mode, rst_n, clk}
    output logic [11:0] digital_out   // {tp_hi[3:0], col_en[3:0], ~prech, sample, preset, ~rst}
);

    logic rst;
    logic prech;

    sequencer core (
        .clk       (digital_in[0]),
        .rst_n     (digital_in[1]),
        .test_mode (digital_in[2]),
        .col_sel   (digital_in[4:3]),
        .rst       (rst),
        .preset    (digital_out[1]),
        .sample    (digital_out[2]),
        .prech     (prech),
        .col_en    (digital_out[7:4]),
        .tp_hi     (digital_out[11:8])
    );

    // d_cosim holds every output low until the first event, so RST and PRECH leave inverted and are
    // restored in the netlist. The operating point then sees the safe state that RST_N gives.
    assign digital_out[0] = ~rst;
    assign digital_out[3] = ~prech;

endmodule
