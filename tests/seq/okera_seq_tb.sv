// ----------------------------------------------------------------------------
// okera_seq_tb.sv  self-checking bench of the sequencer
// ----------------------------------------------------------------------------
`timescale 1ns/1ps
`default_nettype none

module okera_seq_tb;

  localparam real T      = 1000.0;          // ns, 1 MHz clock
  localparam real VREF   = 0.5;             // V
  localparam real LSB    = 2.0*VREF/1024.0; // V
  localparam int  MAX_FRAMES_CLK = 90;      // clocks a frame may take from its start pulse

  // ------------------------------------------------------------------ DUT and model
  logic clk = 1'b0;
  always #(T/2) clk = ~clk;                 // R_n at (n + 0.5)*T, F_n at (n + 1)*T

  logic        rst_n = 1'bx;
  logic        start = 1'b0;
  wire         cmp_hi, cmp_lo;
  wire  [20:0] sw;
  wire         cmp_clk;
  wire  [9:0]  code;
  wire         code_ch, code_valid, busy;
  real         vin0 = 0.0, vin1 = 0.0, y;

  okera_seq dut (
      .clk(clk), .rst_n(rst_n), .start(start), .cmp_hi(cmp_hi), .cmp_lo(cmp_lo),
      .sw(sw), .cmp_clk(cmp_clk), .code(code), .code_ch(code_ch), .code_valid(code_valid),
      .busy(busy));

  // Ideal loop; the comparators decide 20 ns after the strobe (the cell's budget).
  okera_model #(.VREF(VREF), .T_DECIDE(20.0)) model (
      .sw(sw), .cmp_clk(cmp_clk), .vin0(vin0), .vin1(vin1),
      .cmp_hi(cmp_hi), .cmp_lo(cmp_lo), .y(y));

  // Reset test for unknown outputs, beside this one.
  wire reset_done;
  wire [31:0] unknown_outputs;
  okera_seq_reset_tb reset_test (.done(reset_done), .unknown_outputs(unknown_outputs));

  // ------------------------------------------------------------------ reporting
  int failures = 0;
  int quiet    = 0;        // waveform messages beyond the first 60 are counted, not printed

  task automatic fail(input string what);
    failures++;
    if (failures - quiet <= 60) $display("FAIL  %t ns  %s", $realtime, what);
    else quiet++;
  endtask

  task automatic fail_code(input string what);   // wrong codes are always printed
    failures++;
    $display("FAIL  %t ns  %s", $realtime, what);
  endtask

  // ------------------------------------------------------------------ the switches
  function automatic string sw_name(input int i);
    case (i)
      0: return "xy";      1: return "ax";      2: return "ac";      3: return "bm0";
      4: return "bm1";     5: return "by";      6: return "brp";     7: return "brc";
      8: return "brn";     9: return "cx";     10: return "dy";     11: return "dc";
     12: return "ey";     13: return "fx";     14: return "fc";     15: return "hi_th0";
     16: return "hi_thh"; 17: return "cm1";    18: return "cm2";    19: return "yy";
     20: return "xx";
      default: return "?";
    endcase
  endfunction

  // What each switch joins: the plate (or input) on one side, the node on the other.
  function automatic string plate_of(input int i);
    case (i)
      0: return "X";   1, 2: return "a";   3, 4, 5, 6, 7, 8: return "b";   9: return "c";
      10, 11: return "d";   12: return "e";   13, 14: return "f";
      15, 16: return "hi_ref";   17, 18: return "cmfb";
      default: return "?";
    endcase
  endfunction
  function automatic string node_of(input int i);
    case (i)
      0: return "Y";    1: return "X";    2: return "vcm";  3: return "in0";  4: return "in1";
      5: return "Y";    6: return "ref+"; 7: return "vcm";  8: return "ref-"; 9: return "X";
      10: return "Y";  11: return "vcm"; 12: return "Y";   13: return "X";   14: return "vcm";
      15: return "mid_tap"; 16: return "quarter_taps"; 17: return "phase1"; 18: return "phase2";
      default: return "?";
    endcase
  endfunction

  // A set of switches from their names, as the phase table writes it.
  function automatic logic [18:0] set_of(input string names);
    logic [18:0] m;
    string tok;
    int i, j;
    m = '0;
    i = 0;
    while (i < names.len()) begin
      while (i < names.len() && names[i] == " ") i++;
      j = i;
      while (j < names.len() && names[j] != " ") j++;
      if (j > i) begin
        tok = names.substr(i, j - 1);
        for (int k = 0; k < 19; k++) if (sw_name(k) == tok) m[k] = 1'b1;
      end
      i = j;
    end
    return m;
  endfunction

  // Phase table (both sides), read once from the names.
  localparam int IDLE = 0, S = 1, P1 = 2, P2 = 3, P3 = 4;
  logic [18:0] set_idle, set_s0, set_s1, set_p1, set_p2p, set_p2c, set_p2n, set_p3;
  logic [18:0] set_th0, set_thh, set_br;
  bit          sets_read = 1'b0;

  function automatic void read_sets();
    if (sets_read) return;
    set_idle = set_of("xy ac brc cx dc ey fc");
    set_s0   = set_of("xy ac bm0 cx dc ey fc");
    set_s1   = set_of("xy ac bm1 cx dc ey fc");
    set_p1   = set_of("ax by cx dc ey fc");
    set_p2p  = set_of("ax brp cx dy");
    set_p2c  = set_of("ax brc cx dy");
    set_p2n  = set_of("ax brn cx dy");
    set_p3   = set_of("ac by ey fx");
    set_th0  = set_of("hi_th0");
    set_thh  = set_of("hi_thh");
    set_br   = set_of("brp brc brn");
    sets_read = 1'b1;
  endfunction

  function automatic logic [18:0] phase_set(input int ph, input logic ch, input int d);
    read_sets();
    case (ph)
      S:  return ch ? set_s1 : set_s0;
      P1: return set_p1;
      P2: return d > 0 ? set_p2p : (d < 0 ? set_p2n : set_p2c);
      P3: return set_p3;
      default: return set_idle;
    endcase
  endfunction

  // Word: S at n = 0, 1; cycle k = 1..10: P1 at 3k-1, P2 at 3k, P3 at 3k+1; n = 30, 31 IDLE.
  function automatic int phase_of(input logic act, input int n);
    if (!act) return IDLE;
    if (n <= 1) return S;
    if (n >= 30) return IDLE;
    case (n % 3)
      2: return P1;
      0: return P2;
      default: return P3;
    endcase
  endfunction

  // ------------------------------------------------------------------ conflict list
  // Derived from what each switch joins and from the phase table: two switches joining one
  // plate to different nodes; and xy (X to Y) with each switch that joins a plate to X or Y
  // and is on in neither IDLE nor S, i.e. closes the loop through a capacitor.
  int conf_i[$], conf_j[$];
  initial begin
    logic [18:0] idle_s;
    idle_s = phase_set(IDLE, 0, 0) | phase_set(S, 0, 0) | phase_set(S, 1, 0);
    for (int i = 0; i < 19; i++)
      for (int j = i + 1; j < 19; j++) begin
        logic c;
        c = (plate_of(i) == plate_of(j)) && (node_of(i) != node_of(j));
        if (i == 0 && plate_of(j) != "X" && (node_of(j) == "X" || node_of(j) == "Y") && !idle_s[j])
          c = 1'b1;
        if (c) begin conf_i.push_back(i); conf_j.push_back(j); end
      end
  end

  // The table beside the decoder must hold the same pairs.
  initial begin
    logic [18:0] a, b;
    #1;
    if (dut.N_CONFLICT != conf_i.size())
      fail($sformatf("conflict table beside the decoder has %0d pairs, derived list %0d",
                     dut.N_CONFLICT, conf_i.size()));
    for (int p = 0; p < dut.N_CONFLICT; p++) begin
      int i, j, found;
      logic [9:0] pr;
      pr = dut.CONFLICT[p*10 +: 10];
      i = pr[9:5]; j = pr[4:0];
      found = 0;
      for (int q = 0; q < conf_i.size(); q++)
        if ((conf_i[q] == i && conf_j[q] == j) || (conf_i[q] == j && conf_j[q] == i)) found = 1;
      if (!found) fail($sformatf("conflict table pair %s-%s is not in the derived list",
                                 sw_name(i), sw_name(j)));
    end
    for (int q = 0; q < conf_i.size(); q++) begin
      int found;
      found = 0;
      for (int p = 0; p < dut.N_CONFLICT; p++) begin
        logic [9:0] pr;
        pr = dut.CONFLICT[p*10 +: 10];
        if ((pr[9:5] == conf_i[q] && pr[4:0] == conf_j[q]) ||
            (pr[9:5] == conf_j[q] && pr[4:0] == conf_i[q])) found = 1;
      end
      if (!found) fail($sformatf("derived conflict %s-%s is missing from the table beside the decoder",
                                 sw_name(conf_i[q]), sw_name(conf_j[q])));
    end
    // And no pair is on together anywhere in the phase table itself.
    for (int ph = IDLE; ph <= P3; ph++)
      for (int d = -1; d <= 1; d++)
        for (int c = 0; c < 2; c++) begin
          a = phase_set(ph, c[0], d);
          for (int q = 0; q < conf_i.size(); q++)
            if (a[conf_i[q]] && a[conf_j[q]])
              fail($sformatf("phase table itself has %s and %s on together", sw_name(conf_i[q]),
                             sw_name(conf_j[q])));
        end
  end

  // ------------------------------------------------------------------ reference (golden)
  // The bench's own account of what every output must be, in each half clock, from the
  // phase table and the edge rules as the specification states them.
  longint    clk_count = 0;    // rising edges so far
  longint    start_at  = -1;   // rising edge at which the pending start is acted on
  logic      g_busy = 0, g_ch = 0;
  int        g_n = 0;
  logic [18:0] w2_prev;        // enables in the second half of the previous clock
  logic [18:0] exp_sw;
  logic      exp_cmp, exp_valid, exp_busy;
  logic      checking = 0;     // from the first assertion of rst_n on
  realtime   t_rst_fall = -1.0;
  int        g_frames_started = 0, g_starts_ignored = 0;

  logic [9:0] code_was = 'x;           // outputs at the previous check after F
  logic       ch_was = 1'bx, valid_was = 1'bx;

  // Second half of clock n (after F_n): the phase's set, ac open from F_1, hi's references.
  function automatic logic [18:0] w2_of(input logic act, input logic ch, input int n, input int d);
    logic [18:0] w;
    w = phase_set(phase_of(act, n), ch, d);
    if (act && n == 1) w[2] = 1'b0;                      // ac opens at F_1
    if (act && n >= 28 && n <= 30) w |= set_th0;
    else                           w |= set_thh;
    return w;
  endfunction

  // First half of clock n (after R_n): on only if on before and in this phase; ey stays on
  // to F of P2's clock, dy to F of P3's clock.
  function automatic logic [18:0] w1_of(input logic act, input logic ch, input int n,
                                        input logic [18:0] w_prev);
    logic [18:0] w, w_ph;
    w_ph = w2_of(act, ch, n, 0) | ((phase_of(act, n) == P2) ? set_br : '0);
    if (act && n == 1) w_ph[2] = 1'b1;                    // ac is in S's set for the whole S
    w = w_prev & w_ph;
    if (phase_of(act, n) == P2) w[12] = w_prev[12];      // ey
    if (phase_of(act, n) == P3) w[10] = w_prev[10];      // dy
    return w;
  endfunction

  function automatic logic strobe_of(input logic act, input int n);
    return act && n >= 3 && n <= 30 && (n % 3 == 0);
  endfunction

  // start: acted on at the third rising edge after it rises (two synchroniser flops and the
  // edge detector), and ignored if a frame is running then.
  always @(posedge start) if (rst_n === 1'b1) start_at = clk_count + 3;

  always @(negedge rst_n) begin
    t_rst_fall = $realtime;
    checking = 1'b1;
    g_busy = 0; g_ch = 0; g_n = 0; start_at = -1;
    code_was = 'x;                           // reset may clear the code
    w2_prev  = w2_of(0, 0, 0, 0);
    exp_sw   = w2_prev; exp_cmp = 0; exp_valid = 0; exp_busy = 0;
    #0.001 compare("reset asserted");
  end

  always @(posedge clk) begin
    clk_count++;
    if (rst_n === 1'b1) begin
      if (g_busy) begin
        if (g_n == 31) begin
          if (!g_ch) begin g_ch = 1; g_n = 0; end
          else       begin g_busy = 0; g_ch = 0; g_n = 0; end
        end else g_n++;
        if (clk_count == start_at) begin
          g_starts_ignored++; start_at = -1;
        end
      end else if (clk_count == start_at) begin
        g_busy = 1; g_ch = 0; g_n = 0; start_at = -1; g_frames_started++;
      end
    end
    exp_sw    = w1_of(g_busy, g_ch, g_n, w2_prev);
    exp_cmp   = strobe_of(g_busy, g_n);
    exp_valid = g_busy && g_n == 31;
    exp_busy  = g_busy;
    #1 if (checking) compare("after R");
  end

  always @(negedge clk) begin
    int d;
    d = cmp_hi ? 1 : (!cmp_lo ? -1 : 0);
    w2_prev   = w2_of(g_busy, g_ch, g_n, d);
    exp_sw    = w2_prev;
    exp_cmp   = 1'b0;
    exp_valid = g_busy && g_n == 30;
    exp_busy  = g_busy;
    #1 if (checking) compare("after F");
  end

  logic cm1_was = 1'bx, cm2_was = 1'bx;
  int   cm_after = -1;   // after F: 0 = cm1 was last on, 2 = cm2 was last on, -1 = not yet known
  task automatic compare(input string where);
    string at;
    if (g_busy) at = $sformatf("%s, word ch%0d n=%0d", where, g_ch, g_n);
    else        at = $sformatf("%s, IDLE", where);
    for (int i = 0; i < 17; i++)
      if (sw[i] !== exp_sw[i])
        fail($sformatf("%-6s is %b, expected %b (%s)", sw_name(i), sw[i], exp_sw[i], at));
    if (cmp_clk !== exp_cmp)      fail($sformatf("cmp_clk is %b, expected %b (%s)", cmp_clk, exp_cmp, at));
    if (code_valid !== exp_valid) fail($sformatf("code_valid is %b, expected %b (%s)", code_valid, exp_valid, at));
    if (busy !== exp_busy)        fail($sformatf("busy is %b, expected %b (%s)", busy, exp_busy, at));
    // gap short: on from R to F of every conversion clock (n = 2..30), never with xy
    if (sw[19] !== ((where == "after R") && g_busy && g_n >= 2 && g_n <= 30))
      fail($sformatf("yy is %b (%s)", sw[19], at));
    if (sw[19] === 1'b1 && sw[0] !== 1'b0)
      fail($sformatf("yy on with xy (%s)", at));
    // X equaliser: on from R to F of the clocks that begin P3 and of those that begin P1 but
    // cycle 1's (n = 3k+1, 3k+2, k = 1..9), never with a switch that joins X
    if (sw[20] !== ((where == "after R") && g_busy && g_n >= 4 && g_n <= 29 && g_n % 3 != 0))
      fail($sformatf("xx is %b (%s)", sw[20], at));
    if (sw[20] === 1'b1 && (sw[0] !== 1'b0 || sw[1] !== 1'b0 || sw[9] !== 1'b0 || sw[13] !== 1'b0))
      fail($sformatf("xx on with xy, ax, cx or fx (%s)", at));
    // CMFB phases: known, never together, changing only at F, in the order cm1, none, cm2,
    // none, one clock each.
    if (sw[17] === 1'bx || sw[18] === 1'bx || (sw[17] & sw[18]) !== 1'b0)
      fail($sformatf("cm1/cm2 are %b%b, expected one or none (%s)", sw[17], sw[18], at));
    if (where == "after R" && cm1_was !== 1'bx && (sw[17] !== cm1_was || sw[18] !== cm2_was))
      fail($sformatf("cm1/cm2 changed at R to %b%b (%s)", sw[17], sw[18], at));
    if (where == "after F") begin
      if (cm1_was !== 1'bx) begin
        // the expected pair follows from the last pair: 10 -> 00 -> 01 -> 00 -> 10
        logic [1:0] want;
        if (cm1_was)      want = 2'b00;
        else if (cm2_was) want = 2'b00;
        else              want = (cm_after == 0) ? 2'b01 : (cm_after == 2 ? 2'b10 : {sw[17], sw[18]});
        if ({sw[17], sw[18]} !== want)
          fail($sformatf("cm1/cm2 are %b%b after F, expected %b (%s)", sw[17], sw[18], want, at));
      end
      if (sw[17]) cm_after = 0;
      if (sw[18]) cm_after = 2;
      cm1_was = sw[17]; cm2_was = sw[18];
      // code and code_ch change only with code_valid rising (F_30) and hold until then
      if (code_was !== 'x && (code !== code_was || code_ch !== ch_was) &&
          !(code_valid === 1'b1 && valid_was === 1'b0))
        fail($sformatf("code changed to %0d/ch%b without code_valid rising (%s)", code, code_ch, at));
      code_was = code; ch_was = code_ch; valid_was = code_valid;
    end
  endtask

  // ------------------------------------------------------------------ edges and conflicts
  function automatic longint t_ps();
    return longint'($realtime * 1000.0);       // a cast rounds to the nearest
  endfunction
  function automatic logic at_r();   return checking && (t_ps() % 1_000_000) == 500_000; endfunction
  function automatic logic at_f();   return checking && (t_ps() % 1_000_000) == 0;       endfunction
  function automatic logic at_rst(); return rst_n !== 1'b1 || $realtime == t_rst_fall;   endfunction

  logic [20:0] sw_was;
  realtime     t_fall [19];
  logic        cmp_was;
  initial for (int i = 0; i < 19; i++) t_fall[i] = -1.0e9;

  always @(sw) begin
    if (checking && !at_rst()) begin
      for (int i = 0; i < 19; i++)
        if (sw[i] !== sw_was[i]) begin
          if (sw[i] === 1'b1 && !at_f())
            fail($sformatf("%s made off a falling edge", sw_name(i)));
          // ac, dy and ey may break at F (bottom-plate order); cm1 and cm2 break only at F
          if (sw[i] === 1'b0 && (i == 17 || i == 18) && !at_f())
            fail($sformatf("%s broke off a falling edge", sw_name(i)));
          if (sw[i] === 1'b0 && i != 17 && i != 18 && !at_r() && !((i == 2 || i == 10 || i == 12) && at_f()))
            fail($sformatf("%s broke off a rising edge", sw_name(i)));
          if (sw[i] !== 1'b0 && sw[i] !== 1'b1)
            fail($sformatf("%s went to %b", sw_name(i), sw[i]));
        end
      for (int q = 0; q < conf_i.size(); q++) begin
        int i, j;
        i = conf_i[q]; j = conf_j[q];
        if (sw[i] === 1'b1 && sw[j] === 1'b1)
          fail($sformatf("conflict: %s and %s on together", sw_name(i), sw_name(j)));
        if (sw[j] === 1'b1 && sw_was[j] !== 1'b1 && $realtime - t_fall[i] < T/2 - 0.001)
          fail($sformatf("%s made %0.1f ns after %s broke", sw_name(j), $realtime - t_fall[i], sw_name(i)));
        if (sw[i] === 1'b1 && sw_was[i] !== 1'b1 && $realtime - t_fall[j] < T/2 - 0.001)
          fail($sformatf("%s made %0.1f ns after %s broke", sw_name(i), $realtime - t_fall[j], sw_name(j)));
      end
    end
    for (int i = 0; i < 19; i++) if (sw_was[i] === 1'b1 && sw[i] !== 1'b1) t_fall[i] = $realtime;
    sw_was = sw;
  end

  // yy and xx make at R (their closing is delayed in transistors) and break at F.
  always @(sw[19]) begin
    if (checking && !at_rst()) begin
      if (sw[19] === 1'b1 && !at_r()) fail("yy made off a rising edge");
      if (sw[19] === 1'b0 && !at_f()) fail("yy broke off a falling edge");
    end
  end
  always @(sw[20]) begin
    if (checking && !at_rst()) begin
      if (sw[20] === 1'b1 && !at_r()) fail("xx made off a rising edge");
      if (sw[20] === 1'b0 && !at_f()) fail("xx broke off a falling edge");
    end
  end

  always @(cmp_clk) begin
    if (checking && !at_rst()) begin
      if (cmp_clk === 1'b1 && !at_r()) fail("cmp_clk rose off a rising edge");
      if (cmp_clk === 1'b0 && cmp_was === 1'b1 && !at_f()) fail("cmp_clk fell off a falling edge");
    end
    cmp_was = cmp_clk;
  end
  always @(busy) begin
    if (checking && !at_rst() && !at_r()) fail($sformatf("busy went to %b off a rising edge", busy));
  end
  always @(code_valid or code or code_ch)
    if (checking && !at_rst() && !at_f())
      fail($sformatf("code/code_ch/code_valid changed off a falling edge (%0d/%b/%b)",
                     code, code_ch, code_valid));

  // ------------------------------------------------------------------ codes
  int      got_code[$];
  int      got_ch[$];
  realtime got_t[$];
  always @(posedge code_valid) begin
    realtime t;
    t = $realtime;
    #0.001;                                  // code and code_ch change at the same edge
    got_code.push_back(code);
    got_ch.push_back(code_ch);
    got_t.push_back(t);
  end

  task automatic clear_codes();
    got_code.delete(); got_ch.delete(); got_t.delete();
  endtask

  function automatic int ideal_code(input real v);
    real c;
    c = $floor(v / LSB) + 512.0;       // LSB = 2^-10 V: the division is exact
    if (c < 0.0) c = 0.0;
    if (c > 1023.0) c = 1023.0;
    return $rtoi(c);
  endfunction

  // First rising edge strictly after time t.
  function automatic realtime next_r(input realtime t);
    realtime r;
    r = ($floor((t - T/2) / T) + 1.0) * T + T/2;
    return r;
  endfunction

  int n_codes_checked = 0;

  // Extra start pulses at given times (starts while busy), beside the frame in progress.
  real  extra_t[$];
  event extra_added;
  always begin
    while (extra_t.size() == 0) @(extra_added);
    #(extra_t[0] - $realtime) start = 1'b1;
    #(1.05*T) start = 1'b0;
    void'(extra_t.pop_front());
  end

  // One frame: ch0 converts v0, ch1 converts v1; start rises phase*T after a rising edge.
  task automatic frame(input string name0, input real v0, input string name1, input real v1,
                       input real phase, input bit show = 1'b0,
                       input real extra_start_1 = -1.0, input real extra_start_2 = -1.0);
    realtime t_start, r0;
    int e0, e1, clocks;
    vin0 = v0; vin1 = v1;
    clear_codes();
    @(posedge clk);
    #(phase*T) start = 1'b1;
    t_start = $realtime;
    #(1.05*T) start = 1'b0;
    r0 = next_r(t_start) + 2.0*T;              // R_0: latency 2 to 3 clocks
    if (extra_start_1 > 0.0) extra_t.push_back(r0 + extra_start_1*T);   // starts while busy
    if (extra_start_2 > 0.0) extra_t.push_back(r0 + extra_start_2*T);
    -> extra_added;
    clocks = 0;
    while (got_code.size() < 2 && clocks < MAX_FRAMES_CLK) begin @(posedge clk); clocks++; end
    e0 = ideal_code(v0);
    e1 = ideal_code(v1);
    if (got_code.size() < 2) begin
      fail_code($sformatf("frame %s / %s: %0d codes after %0d clocks, expected 2", name0, name1,
                          got_code.size(), clocks));
    end else begin
      if (got_ch[0] != 0 || got_ch[1] != 1)
        fail_code($sformatf("frame %s / %s: code_ch %0d then %0d, expected 0 then 1", name0, name1,
                            got_ch[0], got_ch[1]));
      if (got_code[0] != e0)
        fail_code($sformatf("code %s ch0 (Vin %+.6f V): expected %0d, got %0d", name0, v0, e0, got_code[0]));
      if (got_code[1] != e1)
        fail_code($sformatf("code %s ch1 (Vin %+.6f V): expected %0d, got %0d", name1, v1, e1, got_code[1]));
      if (got_t[0] != r0 + 30.5*T || got_t[1] != r0 + 62.5*T)
        fail($sformatf("frame %s / %s: code_valid at %0t and %0t, expected F_30 of each word (%0t, %0t)",
                       name0, name1, got_t[0], got_t[1], r0 + 30.5*T, r0 + 62.5*T));
      if (model.t_sample[0] != r0 + 1.5*T)
        fail($sformatf("frame %s / %s: ch0 sampled at %0t, expected F_1 = %0t", name0, name1,
                       model.t_sample[0], r0 + 1.5*T));
      if (model.t_sample[1] - model.t_sample[0] != 32.0*T)
        fail($sformatf("frame %s / %s: ch1 sampled %0t ns after ch0, expected 32 clocks",
                       name0, name1, model.t_sample[1] - model.t_sample[0]));
      n_codes_checked += 2;
      if (show) begin
        $display("code %-6s ch0 = %4d (expected %4d)", name0, got_code[0], e0);
        $display("code %-6s ch1 = %4d (expected %4d)", name1, got_code[1], e1);
      end
    end
    // Let busy fall and check a few IDLE clocks between frames (the reference does).
    clocks = 0;
    while (busy !== 1'b0 && clocks < MAX_FRAMES_CLK) begin @(posedge clk); clocks++; end
    repeat (3) @(posedge clk);
  endtask

  task automatic reset_pulse(input real low_clocks);
    rst_n = 1'b0;
    #(low_clocks*T) rst_n = 1'b1;
    repeat (5) @(posedge clk);
  endtask

  // ------------------------------------------------------------------ the run
  real levels[4] = '{0.12, 0.38, 0.63, 0.88};
  real phases[7] = '{0.05, 0.21, 0.37, 0.50, 0.64, 0.79, 0.95};

  function automatic string lname(input real f);
    return $sformatf("f=%.2f", f);
  endfunction

  initial begin : run
    int   pi;
    real  mid;
    $timeformat(-9, 1, "", 12);
    mid = 0.5*LSB;                         // centre of code 512

    // Power-up: rst_n unknown, then asserted between edges; released between edges.
    #137.0 rst_n = 1'b0;
    #(5.2*T) rst_n = 1'b1;
    repeat (5) @(posedge clk);

    // Mid-scale and the four levels, both channels, starts at several phases.
    frame("mid", mid, lname(0.12), 0.12 - 0.5, 0.10, 1'b1);
    frame(lname(0.38), 0.38 - 0.5, lname(0.63), 0.63 - 0.5, 0.30, 1'b1);
    frame(lname(0.88), 0.88 - 0.5, "mid", mid, 0.50, 1'b1);
    frame(lname(0.63), 0.63 - 0.5, lname(0.12), 0.12 - 0.5, 0.70);
    frame(lname(0.12), 0.12 - 0.5, lname(0.88), 0.88 - 0.5, 0.95);
    frame("mid", mid, lname(0.38), 0.38 - 0.5, 0.05);

    // Over range and full scale: clamp at 0 and 1023.
    frame("over +0.6 V", 0.6, "over -0.6 V", -0.6, 0.40);
    frame("over -1.0 V", -1.0, "over +1.0 V", 1.0, 0.60);
    frame("+Vref", VREF, "-Vref", -VREF, 0.25);
    frame("+Vref - 0.5 LSB", VREF - 0.5*LSB, "-Vref + 0.5 LSB", -VREF + 0.5*LSB, 0.85);

    // Starts while busy are ignored: deep inside the frame, and near its end.
    frame("mid (start at n=10 ignored)", mid, {lname(0.63), " (start at ch1 n=13 ignored)"}, 0.63 - 0.5,
          0.33, 1'b0, 10.3, 45.6);
    frame({lname(0.38), " (start 3 clocks before the end ignored)"}, 0.38 - 0.5, "mid", mid, 0.45, 1'b0, 61.4);

    // Reset mid-word: every output IDLE at once, then a normal frame.
    vin0 = 0.12 - 0.5; vin1 = 0.88 - 0.5;
    @(posedge clk); #(0.3*T) start = 1'b1; #(1.05*T) start = 1'b0;
    clear_codes();
    #(15.0*T) reset_pulse(3.3);                           // in cycle 4 of ch0
    if (got_code.size() != 0)
      fail_code($sformatf("%0d codes from a frame cut by reset in ch0, expected none", got_code.size()));
    frame("mid (after reset in ch0)", mid, lname(0.88), 0.88 - 0.5, 0.15);
    clear_codes();
    @(posedge clk); #(0.6*T) start = 1'b1; #(1.05*T) start = 1'b0;
    #(32.6*T) reset_pulse(2.7);                           // just after ch0's code_valid rose
    @(posedge clk); #(0.6*T) start = 1'b1; #(1.05*T) start = 1'b0;
    #(45.2*T) reset_pulse(1.6);                           // in ch1
    // The two frames cut after ch0's F_30 gave ch0's code (512, mid) and nothing more.
    if (got_code.size() != 2)
      fail_code($sformatf("%0d codes from the frames cut by reset, expected 2 (ch0 of the last two)",
                          got_code.size()));
    else
      for (int i = 0; i < 2; i++)
        if (got_code[i] != 512 || got_ch[i] != 0)
          fail_code($sformatf("code mid ch0 of a frame cut by reset: expected 512/ch0, got %0d/ch%0d",
                              got_code[i], got_ch[i]));
    frame({lname(0.12), " (after reset in ch1)"}, 0.12 - 0.5, lname(0.38), 0.38 - 0.5, 0.55);

    // Ramps in 0.05 LSB steps over +-2 LSB around each level: each frame takes a point of
    // two levels, one per channel, swapping channels from step to step.
    pi = 0;
    for (int l = 0; l < 2; l++)
      for (int m = -40; m <= 40; m++) begin
        int la, lb;
        string na, nb;
        real va, vb;
        la = l; lb = l + 2;
        va = (levels[la] - 0.5) + m*0.05*LSB;
        vb = (levels[lb] - 0.5) - m*0.05*LSB;
        na = $sformatf("%s %+.2f LSB", lname(levels[la]), m*0.05);
        nb = $sformatf("%s %+.2f LSB", lname(levels[lb]), -m*0.05);
        if (m % 2 == 0) frame(na, va, nb, vb, phases[pi]);
        else            frame(nb, vb, na, va, phases[pi]);
        pi = (pi + 1) % 7;
      end

    repeat (5) @(posedge clk);
    if (g_starts_ignored < 3)
      fail($sformatf("only %0d starts were ignored while busy, expected 3", g_starts_ignored));
    wait (reset_done === 1'b1);
    if (quiet > 0) $display("(%0d more failures not printed)", quiet);
    $display("okera_seq_tb: %0d frames started, %0d codes checked, %0d starts ignored while busy",
             g_frames_started, n_codes_checked, g_starts_ignored);
    $display("failures = %0d", failures);
    $display("unknown_outputs = %0d", unknown_outputs);
    $finish(0);
  end

  // A run that does not reach its end prints no figure and exits non-zero. The limit is
  // simulated time (a count of clocks), not wall time.
  initial begin
    #(20_000.0*T);
    $display("okera_seq_tb: did not reach its end within 20000 clocks");
    $fatal(1);
  end

endmodule

`default_nettype wire
