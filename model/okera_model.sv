// ----------------------------------------------------------------------------
// okera_model.sv  real-number model of the converter's loop
// ----------------------------------------------------------------------------
// Driven by the sequencer's enables and strobe. Voltages are differential, relative to vcm;
// the n side mirrors the p side. Charge is kept per capacitor as the voltage across it, in
// units of C1 (c2 = C2/C1, c3 = C3/C1, cp = Cp/C1 at X):
//   vC1 = Vb - Va   vC2 = Vd - Vc   vC3 = Ve - Vf
// Each closed phase is solved when its last switch makes. The island at X keeps its charge Q
// from the gap before, and ties X to Y through the plates on it:
//   P1   Q = k1*x - y                     k1 = 1 + c2 + cp    C3 samples Y
//   P2   Q = k1*x - (Vref - e_ref)*d - c2*y                   C2 parks C1*(V - d*Vref)
//   P3   Q = (c3 + cp)*x - c3*y                               C1 samples Y = V
// and the OTA closes it with x = Vos - F(y), F(y) the integral of 1/A over the output swing.
// Over P1 -> P2 -> P3 -> P1 the ideal loop gives Y' = 2Y - d*Vref (cycle 1: Y = Vin), so
// code = floor(Vin/LSB) + 512 with every parameter at its default.
//
// One cycle of the transistor loop, fitted as Y' = 2V - d*Vref + E_REF*d + E_GAIN*V + E_OFS, is
// met by putting on the reference and on C1's sample in P3 what the model's own gain leaves
// of each term.
//
// Settling leaves the fraction SETTLE of each phase's step from the gap state. Noise is one
// normal sample per sampling, rms from .noise in that configuration (an estimate: ngspice has
// no periodic noise analysis): C1 on the input, X when X-Y opens, C3 in P1, C2 in P2, C1 in P3.
`timescale 1ns/1ps
`default_nettype none

module okera_model #(
    parameter real    VREF      = 0.5,    // V; full scale +-VREF, 1 LSB = 2*VREF/1024
    // OTA open-loop gain (V/V) at Y = -0.5, -0.25, 0, +0.25, +0.5 V; 0 is infinite
    parameter real    GAIN_N050 = 0.0,
    parameter real    GAIN_N025 = 0.0,
    parameter real    GAIN_000  = 0.0,
    parameter real    GAIN_P025 = 0.0,
    parameter real    GAIN_P050 = 0.0,
    parameter real    VOS       = 0.0,    // V, OTA input offset
    parameter real    OS_HI     = 0.0,    // V at Y, comparator hi at +Vref/4
    parameter real    OS_LO     = 0.0,    // V at Y, comparator lo at -Vref/4
    parameter real    OS_SIGN   = 0.0,    // V at Y, comparator hi on the mid tap (cycle 10)
    parameter real    E_REF     = 0.0,    // V, reference error per decision, Y' = 2V - d*Vref + d*e_ref
    parameter real    E_GAIN    = 0.0,    // residue gain error per cycle, Y' = 2V + e_gain*V
    parameter real    E_OFS     = 0.0,    // V, residue offset per cycle
    parameter real    SETTLE    = 0.0,    // fraction of a phase's step left at its window's end
    parameter real    C2_C1     = 1.0,
    parameter real    C3_C1     = 1.0,
    parameter real    CP_C1     = 0.33,   // enters only with finite gain
    parameter real    NOISE_IN  = 0.0,    // V rms: C1's input sample
    parameter real    NOISE_X   = 0.0,    // V rms: charge frozen on X as X-Y opens, as a voltage at X
    parameter real    NOISE_P1  = 0.0,    // V rms: C3's sample of Y in P1
    parameter real    NOISE_P2  = 0.0,    // V rms: C2's sample in P2
    parameter real    NOISE_P3  = 0.0,    // V rms: C1's sample of Y in P3
    parameter integer SEED      = 1,
    parameter real    T_DECIDE  = 0.0     // ns, comparator decision after the strobe
) (
    input  wire [20:0] sw,
    input  wire        cmp_clk,
    input  real        vin0,
    input  real        vin1,
    output reg         cmp_hi,
    output reg         cmp_lo,
    output real        y
);

  localparam int XY = 0, AX = 1, AC = 2, BM0 = 3, BM1 = 4, BY = 5, BRP = 6, BRC = 7, BRN = 8,
                 CX = 9, DY = 10, DC = 11, EY = 12, FX = 13, FC = 14, HI_TH0 = 15, HI_THH = 16,
                 YY = 19, XX = 20;

  // ---------------------------------------------------------------- closed phases
  localparam logic [14:0] P1 = 15'(1<<AX | 1<<BY | 1<<CX | 1<<DC | 1<<EY | 1<<FC);
  localparam logic [14:0] P2 = 15'(1<<AX | 1<<CX | 1<<DY);
  localparam logic [14:0] P3 = 15'(1<<AC | 1<<BY | 1<<EY | 1<<FX);
  localparam logic [14:0] BR = 15'(1<<BRP | 1<<BRC | 1<<BRN);

  localparam real C2 = C2_C1, C3 = C3_C1, CP = CP_C1;
  localparam real K1 = 1.0 + C2_C1 + CP_C1;
  localparam real K3 = C3_C1 + CP_C1;

  // ---------------------------------------------------------------- OTA
  function automatic real inv(input real a);
    return (a > 0.0) ? 1.0 / a : 0.0;
  endfunction

  real inv_a [5];
  bit  ideal_gain;

  // 1/A at y: linear between the five levels, held beyond +-0.5 V
  function automatic real inv_gain(input real v);
    real u, f;
    int i;
    u = (v + 0.5) / 0.25;
    if (u <= 0.0) return inv_a[0];
    if (u >= 4.0) return inv_a[4];
    i = $rtoi($floor(u));
    if (i > 3) i = 3;
    f = u - i;
    return inv_a[i] + f * (inv_a[i+1] - inv_a[i]);
  endfunction

  // F(y) = integral of 1/A from 0 to y, exact over the linear pieces
  function automatic real input_error(input real v);
    real lo, hi, l, h, s;
    real knee [7];
    knee = '{-1.0e9, -0.5, -0.25, 0.0, 0.25, 0.5, 1.0e9};
    lo = (v < 0.0) ? v : 0.0;
    hi = (v < 0.0) ? 0.0 : v;
    s = 0.0;
    for (int j = 0; j < 6; j++) begin
      l = (lo > knee[j]) ? lo : knee[j];
      h = (hi < knee[j+1]) ? hi : knee[j+1];
      if (h > l) s += 0.5 * (h - l) * (inv_gain(l) + inv_gain(h));
    end
    return (v < 0.0) ? -s : s;
  endfunction

  // Y of a closed phase: Vos - F(y) = (Q + b*y + r)/k, by Newton's method from the ideal y.
  function automatic real output_of(input real q, input real b, input real r, input real k);
    real v, g, dg;
    v = (k*VOS - q - r) / b;
    if (ideal_gain) return v;
    for (int n = 0; n < 3; n++) begin
      g  = VOS - input_error(v) - (q + b*v + r) / k;
      dg = -inv_gain(v) - b / k;
      v  = v - g / dg;
    end
    return v;
  endfunction

  // ---------------------------------------------------------------- noise
  integer seed = SEED;
  bit     quiet = 1'b0;       // no noise while the model measures its own cycle

  function automatic real normal(input real rms);
    if (rms <= 0.0 || quiet) return 0.0;
    return rms * $dist_normal(seed, 0, 1_000_000) / 1.0e6;
  endfunction

  // ---------------------------------------------------------------- state
  real vC1, vC2, vC3;
  real x;
  real e_extra, g_extra, o_extra;   // what the cycle's terms add to the model's own

  // Sample instants, for the benches
  realtime t_sample[2];
  int      n_sample[2];

  // Each phase from the island's charge, then the step to its window's end.
  task automatic phase_p1();
    real q, yf;
    q  = CP*x - vC1 - C2*vC2;
    yf = output_of(q, 1.0, 0.0, K1);
    y  = yf + SETTLE * (y - yf);
    x  = (q + y) / K1;
    vC1 = y - x;
    vC2 = 0.0 - x;
    vC3 = y + normal(NOISE_P1);
  endtask

  task automatic phase_p2(input real d);
    real q, yf, r;
    q  = CP*x - vC1 - C2*vC2;
    r  = d * (VREF - e_extra);
    yf = output_of(q, C2, r, K1);
    y  = yf + SETTLE * (y - yf);
    x  = (q + r + C2*y) / K1;
    vC1 = d * (VREF - e_extra) - x;
    vC2 = y - x + normal(NOISE_P2);
  endtask

  task automatic phase_p3();
    real q, yf;
    q  = CP*x - C3*vC3;
    yf = output_of(q, C3, 0.0, K3);
    y  = yf + SETTLE * (y - yf);
    x  = (q + C3*y) / K3;
    vC3 = y - x;
    vC1 = y * (1.0 + g_extra) + o_extra + normal(NOISE_P3);
  endtask

  // X at rest in unity feedback, Y = X
  function automatic real unity_x();
    return output_of(0.0, 1.0, 0.0, 1.0);
  endfunction

  // ---------------------------------------------------------------- own cycle terms
  task automatic cycle_from(input real v, input real d, output real v_next);
    vC1 = v; vC2 = 0.0; vC3 = 0.0; x = 0.0; y = 0.0;
    phase_p1();
    phase_p2(d);
    y = 0.0; x = 0.0;
    phase_p3();
    y = 0.0; x = 0.0;
    phase_p1();
    v_next = y;
  endtask

  // ---------------------------------------------------------------- switches
  logic [14:0] cfg, cfg_was;
  assign cfg = sw[14:0];

  initial begin
    real up, down, zero, big;
    inv_a[0] = inv(GAIN_N050); inv_a[1] = inv(GAIN_N025); inv_a[2] = inv(GAIN_000);
    inv_a[3] = inv(GAIN_P025); inv_a[4] = inv(GAIN_P050);
    ideal_gain = (inv_a[0] == 0.0 && inv_a[1] == 0.0 && inv_a[2] == 0.0 && inv_a[3] == 0.0 &&
                  inv_a[4] == 0.0);
    quiet = 1'b1;
    e_extra = 0.0; g_extra = 0.0; o_extra = 0.0;
    cycle_from(0.0, 1.0, up);
    cycle_from(0.0, -1.0, down);
    cycle_from(0.0, 0.0, zero);
    cycle_from(0.25, 0.0, big);
    e_extra = E_REF - (0.5 * (up - down) + VREF);
    g_extra = E_GAIN - ((big - zero) / 0.25 - 2.0);
    o_extra = E_OFS - zero;
    if ($test$plusargs("cycle_terms"))
      $display("okera_model: own cycle terms %.9e %.9e %.9e", 0.5 * (up - down) + VREF,
               (big - zero) / 0.25 - 2.0, zero);
    quiet = 1'b0;
    vC1 = 0.0; vC2 = 0.0; vC3 = 0.0; x = 0.0; y = 0.0;
    cmp_hi = 1'b0; cmp_lo = 1'b0;
    cfg_was = '0;
    t_sample[0] = 0; t_sample[1] = 0; n_sample[0] = 0; n_sample[1] = 0;
  end

  always @(cfg or sw[YY] or sw[XX]) begin
    // input sample: ac opens with X-Y and one mux switch closed
    if (cfg_was[AC] && !cfg[AC] && cfg[XY] && (cfg[BM0] ^ cfg[BM1])) begin
      vC1 = (cfg[BM1] ? vin1 : vin0) + normal(NOISE_IN);
      t_sample[cfg[BM1]] = $realtime;
      n_sample[cfg[BM1]] += 1;
    end

    // X frozen as X-Y opens, with C2's c plate on it
    if (cfg_was[XY] && !cfg[XY]) begin
      x = x + normal(NOISE_X);
      if (cfg[CX] && cfg[DC]) vC2 = 0.0 - x;
    end

    if (cfg[XY]) begin
      // IDLE and S: unity feedback, C2 and C3 emptied to the X level, C1 tracking in S
      x = unity_x(); y = x;
      if (cfg[CX] && cfg[DC]) vC2 = 0.0 - x;
      if (cfg[EY] && cfg[FC]) vC3 = y - 0.0;
      if (cfg[AC] && cfg[BRC]) vC1 = 0.0;
      if (cfg[AC] && (cfg[BM0] ^ cfg[BM1])) vC1 = cfg[BM1] ? vin1 : vin0;
    end else if (cfg != cfg_was) begin
      if (cfg == P1)
        phase_p1();
      else if ((cfg & ~BR) == P2 && $countones(cfg[BRN:BRP]) == 1)
        phase_p2(cfg[BRP] ? 1.0 : (cfg[BRN] ? -1.0 : 0.0));
      else if (cfg == P3)
        phase_p3();
    end

    // gaps: the gap short empties Y, the equaliser X's own capacitance
    if (sw[YY] === 1'b1 && !cfg[XY]) y = 0.0;
    if (sw[XX] === 1'b1 && !cfg[XY]) x = 0.0;
    cfg_was = cfg;
  end

  // ---------------------------------------------------------------- comparators
  always @(posedge cmp_clk) begin : strobe
    real ys;
    logic hi, lo;
    ys = y;
    case (sw[HI_THH:HI_TH0])
      2'b10:   hi = (ys >= VREF/4.0 + OS_HI);
      2'b01:   hi = (ys >= 0.0 + OS_SIGN);
      default: hi = 1'bx;
    endcase
    lo = (ys >= -VREF/4.0 + OS_LO);
    if (T_DECIDE > 0.0) #(T_DECIDE);
    cmp_hi = hi;
    cmp_lo = lo;
  end

endmodule

`default_nettype wire
