// Single-vector wrapper of zarva_ladder_ctrl for ngspice d_cosim under Icarus.

`timescale 1ns / 1ps

module zarva_ladder_ctrl_cosim (
    input  logic [12:0] din,   // {bias_ok, vdd_ok, code[7:0], pd, rst_n, clk}
    output logic [15:0] dout   // {boost, ready, bin[4:0], seg[6:0], pre, en}
);

    zarva_ladder_ctrl ctrl (
        .clk    (din[0]),
        .rst_n  (din[1]),
        .pd     (din[2]),
        .code   (din[10:3]),
        .vdd_ok (din[11]),
        .bias_ok(din[12]),
        .en     (dout[0]),
        .pre    (dout[1]),
        .seg    (dout[8:2]),
        .bin    (dout[13:9]),
        .ready  (dout[14]),
        .boost  (dout[15])
    );

endmodule
