// ----------------------------------------------------------------------------
// okera_cosim.sv  the sequencer as ngspice's d_cosim loads it
// ----------------------------------------------------------------------------
// The Icarus shim of d_cosim (ivlng) keeps at most 32 bits of a port, and a wider port stops
// the simulation dead, so the outputs are split: dout_hi holds the top three bits and is
// declared first. d_cosim joins ports in that order, most significant bit first, so a deck
// lists the 35 outputs from bit 34 down as one word:
//   [busy code_valid code_ch code9 .. code0 cmp_clk sw20 .. sw0]
// and the inputs as [cmp_lo cmp_hi start rst_n clk].
`timescale 1ns/1ps
`default_nettype none

module okera_cosim (
    input  wire [4:0]  din,
    output wire [2:0]  dout_hi,    // dout[34:32]
    output wire [31:0] dout        // dout[31:0]
);

  okera_seq seq (
      .clk        (din[0]),
      .rst_n      (din[1]),
      .start      (din[2]),
      .cmp_hi     (din[3]),
      .cmp_lo     (din[4]),
      .sw         (dout[20:0]),
      .cmp_clk    (dout[21]),
      .code       (dout[31:22]),
      .code_ch    (dout_hi[0]),
      .code_valid (dout_hi[1]),
      .busy       (dout_hi[2])
  );

endmodule

`default_nettype wire
