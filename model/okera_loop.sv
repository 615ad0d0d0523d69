// okera_loop: real-number model of OKERA's analog loop, driven by the sequencer's switch
// enables and comparator strobe. One side is modelled in differential volts relative to vcm;
// the other side mirrors it. Ideal by default: every parameter's default leaves the result
// exact, so an ideal loop around okera_seq gives code = floor(Vin/LSB) + 512.
//
// Charge is kept per capacitor as the voltage across it (in units of C1's charge where it
// moves), with the OTA input X = Vos - Y/A0 and a parasitic Cp at X:
//   vC1 = Vb - Va,  vC2 = Vd - Vc,  vC3 = Ve - Vf,  c2 = C2/C1, c3 = C3/C1, cp = Cp/C1.
// Each closed phase, when its last switch makes (at F), solves charge conservation on the
// island at X; between phases X floats and every isolated plate keeps its charge.
//   S    a-vcm, b-mux, X-Y:  vC1 = vin[ch] until ac opens (F_1): the sample
//   P1   a-X, b-Y, c-X, d-vcm, e-Y, f-vcm, island {a, c, Cp}:
//          Q = cp*x - vC1 - c2*vC2
//          Y = ((1 + c2 + cp)*Vos - Q) / (1 + (1 + c2 + cp)/A0)          ideal: Y = vC1 + vC2
//   P2   a-X, b-ref(d), c-X, d-Y, island {a, c, Cp} kept from P1:
//          Q = cp*x - vC1 - c2*vC2 (the P1 state)
//          Y = ((1 + c2 + cp)*Vos - d*Vref - Q) / (c2 + (1 + c2 + cp)/A0) ideal: C2 holds V - d*Vref
//   P3   a-vcm, b-Y, e-Y, f-X, island {f, Cp}:
//          Q = cp*x - c3*vC3
//          Y = ((c3 + cp)*Vos - Q) / (c3 + (c3 + cp)/A0)                   ideal: Y = V; C1 samples V
// so that over P1 -> P2 -> P3 -> P1, Y' = 2Y - d*Vref (cycle 1: Y = Vin), with only C1 in the
// result. To first order with cp = 0.33 this is the plan's Y = Vin(1 - 2.33/A0) and
// Y' = 2Y(1 - 2.17/A0) - d*Vref(1 - 3.33/A0), and 2*Vos per cycle.
//
// Comparators: preamplifier and latch with an SR hold latch, strobed by cmp_clk's rising edge;
// outputs settle T_DECIDE later and hold until the next strobe.
//   cmp_hi = Y >= th_hi + OS_HI, th_hi = +Vref/4 (hi_thh) or 0 (hi_th0, cycle 10's sign)
//   cmp_lo = Y >= -Vref/4 + OS_LO
// A tie decides high, so an ideal loop gives floor(Vin/LSB) + 512 on a code edge too. A hi
// comparator with neither or both reference switches on at its strobe gives x (its
// reference inputs float or short two taps).
`timescale 1ns/1ps
`default_nettype none

module okera_loop #(
    parameter real VREF     = 0.5,   // V, vrefp - vrefn; full scale +-VREF, 1 LSB = 2*VREF/1024
    parameter real A0       = 0.0,   // OTA open-loop DC gain (V/V); 0 = infinite (ideal)
    parameter real VOS      = 0.0,   // V, OTA input offset
    parameter real OS_HI    = 0.0,   // V, comparator hi offset, referred to Y
    parameter real OS_LO    = 0.0,   // V, comparator lo offset, referred to Y
    parameter real C2_C1    = 1.0,   // C2/C1 (does not enter an ideal result)
    parameter real C3_C1    = 1.0,   // C3/C1 (does not enter an ideal result)
    parameter real CP_C1    = 0.33,  // Cp/C1, parasitic at X (enters only with finite A0)
    parameter real T_DECIDE = 0.0    // ns, comparator decision time after the strobe
) (
    input  wire [20:0] sw,        // switch enables from okera_seq, 1 = closed (sw[19], the gap
                                  // short, acts only in the open-loop gaps, which this model skips)
    input  wire        cmp_clk,   // comparator strobe
    input  real        vin0,      // V differential, channel 0
    input  real        vin1,      // V differential, channel 1
    output reg         cmp_hi,
    output reg         cmp_lo,
    output real        y          // V differential, OTA output
);

  localparam int XY = 0, AX = 1, AC = 2, BM0 = 3, BM1 = 4, BY = 5, BRP = 6, BRC = 7, BRN = 8,
                 CX = 9, DY = 10, DC = 11, EY = 12, FX = 13, FC = 14, HI_TH0 = 15, HI_THH = 16;

  // Switch patterns of the closed phases (bits 0..14), as in the phase table.
  localparam logic [14:0] P1 = 15'(1<<AX | 1<<BY | 1<<CX | 1<<DC | 1<<EY | 1<<FC);
  localparam logic [14:0] P2 = 15'(1<<AX | 1<<CX | 1<<DY);                 // + one of br
  localparam logic [14:0] P3 = 15'(1<<AC | 1<<BY | 1<<EY | 1<<FX);

  localparam real C2 = C2_C1, C3 = C3_C1, CP = CP_C1;
  localparam real INV_A = (A0 > 0.0) ? 1.0 / A0 : 0.0;

  real vC1, vC2, vC3;   // voltage across C1 (b - a), C2 (d - c), C3 (e - f)
  real x;               // OTA input X, relative to vcm
  real q;               // charge on the X island, in C1-volts

  // Sample instants, for the bench: when C1 was fixed with each channel, and how often.
  realtime t_sample[2];
  int      n_sample[2];

  logic [14:0] cfg, cfg_was;
  assign cfg = sw[14:0];

  // Reset state of the loop: X-Y closed, plates emptied (IDLE); C1 tracks the mux in S.
  function automatic real unity_x();
    return VOS / (1.0 + INV_A);          // Y = A0*(Vos - X) with Y = X
  endfunction

  initial begin
    vC1 = 0.0; vC2 = 0.0; vC3 = 0.0; x = 0.0; y = 0.0; q = 0.0;
    cmp_hi = 1'b0; cmp_lo = 1'b0;       // SR hold latch: a defined power-up state
    cfg_was = '0;
    t_sample[0] = 0; t_sample[1] = 0; n_sample[0] = 0; n_sample[1] = 0;
  end

  always @(cfg) begin
    // The sample: ac opens while X-Y and exactly one mux switch are closed.
    if (cfg_was[AC] && !cfg[AC] && cfg[XY] && (cfg[BM0] ^ cfg[BM1])) begin
      vC1 = cfg[BM1] ? vin1 : vin0;
      t_sample[cfg[BM1]] = $realtime;
      n_sample[cfg[BM1]] += 1;
    end

    if (cfg[XY]) begin
      // IDLE or S: unity feedback; C2 (c-X, d-vcm) and C3 (e-Y, f-vcm) emptied to the X level.
      x = unity_x(); y = x;
      if (cfg[CX] && cfg[DC]) vC2 = 0.0 - x;
      if (cfg[EY] && cfg[FC]) vC3 = y - 0.0;
      if (cfg[AC] && cfg[BRC]) vC1 = 0.0;                       // IDLE: b at ref(0), a at vcm
      if (cfg[AC] && (cfg[BM0] ^ cfg[BM1])) vC1 = cfg[BM1] ? vin1 : vin0;  // S: tracking
    end else if (cfg != cfg_was) begin
      if (cfg == P1) begin
        q  = CP*x - vC1 - C2*vC2;
        y  = ((1.0 + C2 + CP)*VOS - q) / (1.0 + (1.0 + C2 + CP)*INV_A);
        x  = VOS - y*INV_A;
        vC1 = y - x;                 // b at Y, a at X
        vC2 = 0.0 - x;               // d at vcm, c at X
        vC3 = y - 0.0;               // e at Y, f at vcm: C3 samples Y
      end else if ((cfg & ~15'(1<<BRP | 1<<BRC | 1<<BRN)) == P2 &&
                   ($countones(cfg[BRN:BRP]) == 1)) begin
        real d;
        d  = cfg[BRP] ? 1.0 : (cfg[BRN] ? -1.0 : 0.0);
        q  = CP*x - vC1 - C2*vC2;    // the island as P1 left it
        y  = ((1.0 + C2 + CP)*VOS - d*VREF - q) / (C2 + (1.0 + C2 + CP)*INV_A);
        x  = VOS - y*INV_A;
        vC1 = d*VREF - x;            // b at ref(d), a at X
        vC2 = y - x;                 // d at Y, c at X: C2 parks C1*(V - d*Vref)
      end else if (cfg == P3) begin
        q  = CP*x - C3*vC3;
        y  = ((C3 + CP)*VOS - q) / (C3 + (C3 + CP)*INV_A);
        x  = VOS - y*INV_A;
        vC3 = y - x;                 // e at Y, f at X: C3 flipped around
        vC1 = y - 0.0;               // b at Y, a at vcm: C1 samples V
      end
      // Anything else is a gap: X floats, isolated plates keep their charge.
    end
    cfg_was = cfg;
  end

  // Comparators with their SR hold latch.
  always @(posedge cmp_clk) begin : strobe
    real ys;
    logic hi, lo;
    ys = y;
    case (sw[HI_THH:HI_TH0])
      2'b10:   hi = (ys >= VREF/4.0 + OS_HI);
      2'b01:   hi = (ys >= 0.0 + OS_HI);
      default: hi = 1'bx;
    endcase
    lo = (ys >= -VREF/4.0 + OS_LO);
    if (T_DECIDE > 0.0) #(T_DECIDE);
    cmp_hi = hi;
    cmp_lo = lo;
  end

endmodule

`default_nettype wire
