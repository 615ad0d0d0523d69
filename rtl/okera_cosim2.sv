// okera_cosim2: two independent okera_seq sequencers in one d_cosim instance, for benches that
// run two converters side by side (the skew bench: nominal and skewed capacitors). Icarus runs
// one d_cosim instance per ngspice simulation, so both sequencers live in one module.
//   din[9:0]: {B's din[4:0], A's din[4:0]}, each {cmp_lo, cmp_hi, start, rst_n, clk}
//   per converter: dout_hi[2:0] and dout[31:0] as in okera_cosim (ivlng keeps at most 32
//   bits a port). A deck lists din from bit 9 down, then A's 35 outputs, then B's.
// Build: make cosim (build/cosim/okera_cosim2.vvp).
`timescale 1ns/1ps
`default_nettype none

module okera_cosim2 (
    input  wire [9:0]  din,
    output wire [2:0]  a_dout_hi,
    output wire [31:0] a_dout,
    output wire [2:0]  b_dout_hi,
    output wire [31:0] b_dout
);

  okera_cosim a (.din(din[4:0]), .dout_hi(a_dout_hi), .dout(a_dout));
  okera_cosim b (.din(din[9:5]), .dout_hi(b_dout_hi), .dout(b_dout));

endmodule

`default_nettype wire
