// ----------------------------------------------------------------------------
// okera_seq.sv  conversion sequencer of the cyclic ADC
// ----------------------------------------------------------------------------
// Every enable is the AND of a rising-edge flop, which can only break it, and a falling-edge
// flop, which can only make it. Only one of the two changes at any edge, so no enable can
// glitch, and none is decoded from the counter combinationally.
`timescale 1ns/1ps
`default_nettype none

module okera_seq (
    input  wire        clk,
    input  wire        rst_n,
    input  wire        start,
    input  wire        cmp_hi,
    input  wire        cmp_lo,
    output wire [20:0] sw,
    output wire        cmp_clk,
    output reg  [9:0]  code,
    output reg         code_ch,
    output reg         code_valid,
    output reg         busy
);

  // ---------------------------------------------------------------- switch enables, sw[bit]
  localparam int XY     = 0;   // X to Y (reset)
  localparam int AX     = 1;   // a to X
  localparam int AC     = 2;   // a to vcm
  localparam int BM0    = 3;   // b to channel 0 input (mux)
  localparam int BM1    = 4;   // b to channel 1 input (mux)
  localparam int BY     = 5;   // b to Y
  localparam int BRP    = 6;   // b to ref(+1): p side vrefp, n side vrefn   (d = +1)
  localparam int BRC    = 7;   // b to ref(0) = vcm                           (d = 0, IDLE)
  localparam int BRN    = 8;   // b to ref(-1): p side vrefn, n side vrefp   (d = -1)
  localparam int CX     = 9;   // c to X
  localparam int DY     = 10;  // d to Y
  localparam int DC     = 11;  // d to vcm
  localparam int EY     = 12;  // e to Y
  localparam int FX     = 13;  // f to X
  localparam int FC     = 14;  // f to vcm
  localparam int HI_TH0 = 15;  // comparator hi's references to the ladder's mid tap (cycle 10)
  localparam int HI_THH = 16;  // comparator hi's references to the +Vref/4 taps
  localparam int CM1    = 17;  // CMFB phase 1
  localparam int CM2    = 18;  // CMFB phase 2
  localparam int YY     = 19;  // Yp to Yn, in the open-loop gap of every conversion clock
  localparam int XX     = 20;  // Xp to Xn, in the gaps where X is joined to no plate

  // Phase table (both sides), bits 0..14. P2's ref switch is added from the decision.
  localparam logic [14:0] M_IDLE = 15'(1<<XY | 1<<AC | 1<<BRC | 1<<CX | 1<<DC | 1<<EY | 1<<FC);
  localparam logic [14:0] M_S    = 15'(1<<XY | 1<<AC |           1<<CX | 1<<DC | 1<<EY | 1<<FC);  // + bm[ch]
  localparam logic [14:0] M_P1   = 15'(1<<AX | 1<<BY | 1<<CX | 1<<DC | 1<<EY | 1<<FC);
  localparam logic [14:0] M_P2   = 15'(1<<AX | 1<<CX | 1<<DY);                                   // + br[d]
  localparam logic [14:0] M_P3   = 15'(1<<AC | 1<<BY | 1<<EY | 1<<FX);
  localparam logic [14:0] M_BR   = 15'(1<<BRP | 1<<BRC | 1<<BRN);
  localparam logic [14:0] M_AC   = 15'(1<<AC),  M_BM0 = 15'(1<<BM0), M_BM1 = 15'(1<<BM1);
  localparam logic [14:0] M_BRP  = 15'(1<<BRP), M_BRC = 15'(1<<BRC), M_BRN = 15'(1<<BRN);
  localparam logic [14:0] M_DY   = 15'(1<<DY),  M_EY  = 15'(1<<EY);

  // Conflict list, derived from the phase table above and kept beside it. Each pair is never
  // on together in any phase: the two join one plate to two different nodes, or xy shorts X to
  // Y while the other joins a plate to X or Y in a feedback phase (ax, by, dy, fx are never on
  // in IDLE or S). Packed as {i, j} in 5-bit fields, first pair in the lowest field.
  //   plate a: ax-ac
  //   plate b: bm0, bm1, by, brp, brc, brn pairwise (15 pairs)
  //   plate d: dy-dc              plate f: fx-fc
  //   X-Y:     xy-ax  xy-by  xy-dy  xy-fx
  //   comparator hi's references: hi_th0-hi_thh        CMFB: cm1-cm2
  localparam int N_CONFLICT = 24;
  localparam logic [N_CONFLICT*10-1:0] CONFLICT = {
      5'(CM1),    5'(CM2),
      5'(HI_TH0), 5'(HI_THH),
      5'(XY),  5'(FX),   5'(XY),  5'(DY),   5'(XY),  5'(BY),   5'(XY),  5'(AX),
      5'(FX),  5'(FC),
      5'(DY),  5'(DC),
      5'(BRC), 5'(BRN),
      5'(BRP), 5'(BRN),  5'(BRP), 5'(BRC),
      5'(BY),  5'(BRN),  5'(BY),  5'(BRC),  5'(BY),  5'(BRP),
      5'(BM1), 5'(BRN),  5'(BM1), 5'(BRC),  5'(BM1), 5'(BRP),  5'(BM1), 5'(BY),
      5'(BM0), 5'(BRN),  5'(BM0), 5'(BRC),  5'(BM0), 5'(BRP),  5'(BM0), 5'(BY),  5'(BM0), 5'(BM1),
      5'(AX),  5'(AC)
  };

  localparam logic [2:0] PH_IDLE = 3'd0, PH_S = 3'd1, PH_P1 = 3'd2, PH_P2 = 3'd3, PH_P3 = 3'd4;

  // Phase of clock n of a word (IDLE outside a word).
  function automatic logic [2:0] phase_at(input logic act, input logic [4:0] n);
    if (!act) phase_at = PH_IDLE;
    else case (n)
      5'd0, 5'd1:                                                        phase_at = PH_S;
      5'd2, 5'd5, 5'd8, 5'd11, 5'd14, 5'd17, 5'd20, 5'd23, 5'd26, 5'd29: phase_at = PH_P1;
      5'd3, 5'd6, 5'd9, 5'd12, 5'd15, 5'd18, 5'd21, 5'd24, 5'd27:        phase_at = PH_P2;
      5'd4, 5'd7, 5'd10, 5'd13, 5'd16, 5'd19, 5'd22, 5'd25, 5'd28:       phase_at = PH_P3;
      default:                                                           phase_at = PH_IDLE;  // 30, 31
    endcase
  endfunction

  // Comparator strobe: the clock that ends P1 (n = 3k, k = 1..10).
  function automatic logic strobe_at(input logic act, input logic [4:0] n);
    strobe_at = act && (n == 5'd3  || n == 5'd6  || n == 5'd9  || n == 5'd12 || n == 5'd15 ||
                        n == 5'd18 || n == 5'd21 || n == 5'd24 || n == 5'd27 || n == 5'd30);
  endfunction

  // Clocks where comparator hi looks at the mid tap: from F_28 to R_31.
  function automatic logic sign_at(input logic act, input logic [4:0] n);
    sign_at = act && (n == 5'd28 || n == 5'd29 || n == 5'd30);
  endfunction

  // KEEP(n): switches allowed on anywhere in clock n (bits 0..14).
  function automatic logic [14:0] keep_at(input logic act, input logic ch, input logic [4:0] n);
    case (phase_at(act, n))
      PH_S:    keep_at = M_S | (ch ? M_BM1 : M_BM0);
      PH_P1:   keep_at = M_P1;
      PH_P2:   keep_at = M_P2 | M_BR | M_EY;   // ey opens at F (after fc); br[d] made at F
      PH_P3:   keep_at = M_P3 | M_DY;          // dy opens at F (after cx)
      default: keep_at = M_IDLE;
    endcase
  endfunction

  // HOLD(n): switches on in the second half of clock n (bits 0..14); P2's br[d] from the
  // decision registered at this same F.
  function automatic logic [14:0] hold_at(input logic act, input logic ch, input logic [4:0] n,
                                          input logic hi, input logic lo);
    case (phase_at(act, n))
      PH_S:    hold_at = (M_S | (ch ? M_BM1 : M_BM0)) & ((n == 5'd1) ? ~M_AC : ~15'd0);  // ac opens at F_1
      PH_P1:   hold_at = M_P1;
      PH_P2:   hold_at = M_P2 | (hi ? M_BRP : (!lo ? M_BRN : M_BRC));
      PH_P3:   hold_at = M_P3;
      default: hold_at = M_IDLE;
    endcase
  endfunction

  // Weight 2^(10-k) of cycle k's decision, by the clock n = 3k where it is registered.
  function automatic logic [9:0] weight_at(input logic [4:0] n);
    case (n)
      5'd3:    weight_at = 10'd512;
      5'd6:    weight_at = 10'd256;
      5'd9:    weight_at = 10'd128;
      5'd12:   weight_at = 10'd64;
      5'd15:   weight_at = 10'd32;
      5'd18:   weight_at = 10'd16;
      5'd21:   weight_at = 10'd8;
      5'd24:   weight_at = 10'd4;
      5'd27:   weight_at = 10'd2;
      default: weight_at = 10'd0;
    endcase
  endfunction

  // ---------------------------------------------------------------- reset and start
  // Reset release synchronised to R; assert is asynchronous through the flops' clear.
  reg [1:0] rst_q;
  always @(posedge clk or negedge rst_n)
    if (!rst_n) rst_q <= 2'b00;
    else        rst_q <= {rst_q[0], 1'b1};
  wire rst_i_n = rst_q[1];

  // start: two-flop synchroniser (start_q[1:0]) and the previous value for the edge (start_q[2]).
  // start drifts against clk in the meter. R_0 comes 2 to 3 clocks after start rises, and a
  // start inside a flop's setup window moves both channels' samples together by one clock.
  reg [2:0] start_q;
  always @(posedge clk or negedge rst_i_n)
    if (!rst_i_n) start_q <= 3'b000;
    else          start_q <= {start_q[1:0], start};
  wire start_edge = start_q[1] & ~start_q[2];

  // ---------------------------------------------------------------- word and frame state
  // busy doubles as the "in a frame" state bit; ch is the word's channel; n the clock index.
  reg       ch;
  reg [4:0] n;
  logic       busy_nx, ch_nx;
  logic [4:0] n_nx;
  always_comb begin
    busy_nx = busy; ch_nx = ch; n_nx = n;
    if (!busy) begin
      if (start_edge) begin busy_nx = 1'b1; ch_nx = 1'b0; n_nx = 5'd0; end  // R_0 of ch0
    end else if (n == 5'd31) begin
      if (!ch) begin ch_nx = 1'b1; n_nx = 5'd0; end                         // R_0 of ch1
      else     begin busy_nx = 1'b0; ch_nx = 1'b0; n_nx = 5'd0; end         // frame ends
    end else begin
      n_nx = n + 5'd1;
    end
  end

  always @(posedge clk or negedge rst_i_n)
    if (!rst_i_n) begin busy <= 1'b0; ch <= 1'b0; n <= 5'd0; end
    else          begin busy <= busy_nx; ch <= ch_nx; n <= n_nx; end

  // ---------------------------------------------------------------- switch flops
  // Rising-edge half: KEEP of the clock being entered. Reset: IDLE (and hi at +Vref/4).
  reg [16:0] sw_r;
  reg        cmp_r;
  always @(posedge clk or negedge rst_i_n)
    if (!rst_i_n) begin
      sw_r  <= {1'b1, 1'b0, M_IDLE};
      cmp_r <= 1'b0;
    end else begin
      sw_r  <= {!sign_at(busy_nx, n_nx), sign_at(busy_nx, n_nx), keep_at(busy_nx, ch_nx, n_nx)};
      cmp_r <= strobe_at(busy_nx, n_nx);
    end

  // Falling-edge half: HOLD of the current clock, with the registered decision.
  // cmp_f is low in the second half of a strobe clock: it ends the strobe at F.
  reg [16:0] sw_f;
  reg        cmp_f;
  always @(negedge clk or negedge rst_i_n)
    if (!rst_i_n) begin
      sw_f  <= {1'b1, 1'b0, M_IDLE};
      cmp_f <= 1'b1;
    end else begin
      sw_f  <= {!sign_at(busy, n), sign_at(busy, n), hold_at(busy, ch, n, cmp_hi, cmp_lo)};
      cmp_f <= !strobe_at(busy, n);
    end

  assign sw[16:0] = sw_r & sw_f;
  assign cmp_clk  = cmp_r & cmp_f;

  // ---------------------------------------------------------------- gap short yy
  // In the first half of every conversion clock (n = 2..30, R to F) the loop is open and X
  // floats; the switches that opened at R leave a few mV on X, which the open-loop OTA would
  // integrate into a volt on Y within the half clock, pushing Y and the floating plates towards
  // the rails. yy shorts Yp to Yn there. Its closing is delayed in transistors (mkdly) until the
  // comparators have decided on Y; it opens at F, where the phase's switches close. Every plate
  // on Y during a gap has its partner floating, so the short moves no stored charge. Clock 30,
  // after the sign strobe, is the exception: C3 stays between Y and vcm there, and IDLE empties
  // it at F_30 anyway.
  //   yy = p ^ q: p toggles at R when entering such a clock, q copies p at F: high from R to F.
  reg yy_p, yy_q;
  always @(posedge clk or negedge rst_i_n)
    if (!rst_i_n) yy_p <= 1'b0;
    else if (busy_nx && n_nx >= 5'd2 && n_nx <= 5'd30) yy_p <= ~yy_p;
  always @(negedge clk or negedge rst_i_n)
    if (!rst_i_n) yy_q <= 1'b0;
    else          yy_q <= yy_p;
  assign sw[YY] = yy_p ^ yy_q;

  // ---------------------------------------------------------------- X equaliser xx
  // In the gaps that end P2 and P3 (n = 3k+1 and 3k+2, k = 1..9) X is joined to no plate once
  // ax, cx and fx have opened, and the charge left on X's own capacitance by those switches
  // depends on the residue and on d. xx shorts Xp to Xn there, so every phase starts from the
  // same X. Its closing is delayed in transistors until the plate switches are open; it opens
  // at F, before the switches that join X make (those make late in transistors). Never on with
  // xy, ax, cx or fx; not in the gap that ends P1, where X still holds C1 and C2.
  reg xx_p, xx_q;
  function automatic logic xx_at(input logic act, input logic [4:0] n);
    xx_at = act && (phase_at(act, n) == PH_P3 || (phase_at(act, n) == PH_P1 && n != 5'd2));
  endfunction
  always @(posedge clk or negedge rst_i_n)
    if (!rst_i_n) xx_p <= 1'b0;
    else if (xx_at(busy_nx, n_nx)) xx_p <= ~xx_p;
  always @(negedge clk or negedge rst_i_n)
    if (!rst_i_n) xx_q <= 1'b0;
    else          xx_q <= xx_p;
  assign sw[XX] = xx_p ^ xx_q;

  // ---------------------------------------------------------------- CMFB phases
  // Free-running divide-by-four from clk's falling edges, never reset, so the CMFB runs in
  // reset too. cm1 is high from F to F of one clock in four, cm2 of the clock two later: never
  // together (a whole clock apart), and changing only at falling edges. A rising edge is where
  // fc, cx and ac fix the capacitors' charges and the comparators are strobed; a CMFB switch
  // that moved Y there would be sampled. At F the active window starts, and Y settles after it.
  reg [1:0] cm_q;   // the phase of the four-clock cycle
  reg       cm1_q;
  reg       cm2_q;
`ifndef SYNTHESIS
  // Simulator power-up state only: the divider needs no reset, and its phase is of no
  // consequence in silicon. This keeps cm1/cm2 known in simulation from time 0.
  initial begin cm_q = 2'd0; cm1_q = 1'b0; cm2_q = 1'b0; end
`endif
  always @(negedge clk) begin
    cm_q  <= cm_q + 2'd1;
    cm1_q <= (cm_q == 2'd0);
    cm2_q <= (cm_q == 2'd2);
  end
  assign sw[CM1] = cm1_q;
  assign sw[CM2] = cm2_q;

  // ---------------------------------------------------------------- correction and code
  // acc = sum of d_k * 2^(10-k), accumulated at each F_3k (k = 1..9); at F_30 the sign s
  // completes the code. |acc| <= 1022, so acc + s + 1023 is even and within 0..2046.
  reg  signed [11:0] acc;
  wire signed [11:0] w      = $signed({2'b00, weight_at(n)});
  wire signed [11:0] d_w    = cmp_hi ? w : (!cmp_lo ? -w : 12'sd0);
  wire signed [12:0] sum    = acc + (cmp_hi ? 13'sd1 : -13'sd1) + 13'sd1023;
  wire        [9:0]  code_w = (sum < 0) ? 10'd0 : (sum > 13'sd2046) ? 10'd1023 : sum[10:1];

  always @(negedge clk or negedge rst_i_n)
    if (!rst_i_n) begin
      acc <= 12'sd0; code <= 10'd0; code_ch <= 1'b0; code_valid <= 1'b0;
    end else begin
      code_valid <= 1'b0;
      if (busy) begin
        if (n == 5'd0)                      acc <= 12'sd0;
        else if (phase_at(busy, n) == PH_P2) acc <= acc + d_w;
        if (n == 5'd30) begin
          code <= code_w; code_ch <= ch; code_valid <= 1'b1;
        end
      end
    end

endmodule

`default_nettype wire
