// ----------------------------------------------------------------------------
// okera_cosim2.sv  two sequencers in one d_cosim instance
// ----------------------------------------------------------------------------
// Icarus runs one d_cosim instance per ngspice simulation, so the skew bench's two sequencers
// live in one module.
`timescale 1ns/1ps
`default_nettype none

module okera_cosim2 (
    input  wire [9:0]  din,        // {B, A}, each {cmp_lo, cmp_hi, start, rst_n, clk}
    output wire [2:0]  a_dout_hi,
    output wire [31:0] a_dout,
    output wire [2:0]  b_dout_hi,
    output wire [31:0] b_dout
);

  okera_cosim a (.din(din[4:0]), .dout_hi(a_dout_hi), .dout(a_dout));
  okera_cosim b (.din(din[9:5]), .dout_hi(b_dout_hi), .dout(b_dout));

endmodule

`default_nettype wire
