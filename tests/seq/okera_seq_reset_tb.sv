// ----------------------------------------------------------------------------
// okera_seq_reset_tb.sv  reset test: no unknown output
// ----------------------------------------------------------------------------
`timescale 1ns/1ps
`default_nettype none

module okera_seq_reset_tb (
    output logic        done,
    output logic [31:0] unknown_outputs
);

  localparam real T   = 1000.0;           // ns
  localparam real LSB = 1.0/1024.0;       // V

  // Its own clock, with a phase unlike the functional bench's.
  logic clk = 1'b0;
  initial begin #(0.3*T); forever #(T/2) clk = ~clk; end

  logic        rst_n = 1'bx;
  logic        start = 1'bx;
  wire  [20:0] sw;
  wire         cmp_clk;
  wire  [9:0]  code;
  wire         code_ch, code_valid, busy;
  wire         hi_m, lo_m;
  wire         cmp_hi = (busy === 1'b1) ? hi_m : 1'bx;
  wire         cmp_lo = (busy === 1'b1) ? lo_m : 1'bx;
  real         vin0 = 0.13, vin1 = -0.38, y;

  okera_seq dut (
      .clk(clk), .rst_n(rst_n), .start(start), .cmp_hi(cmp_hi), .cmp_lo(cmp_lo),
      .sw(sw), .cmp_clk(cmp_clk), .code(code), .code_ch(code_ch), .code_valid(code_valid),
      .busy(busy));

  okera_model #(.T_DECIDE(20.0)) model (
      .sw(sw), .cmp_clk(cmp_clk), .vin0(vin0), .vin1(vin1),
      .cmp_hi(hi_m), .cmp_lo(lo_m), .y(y));

  wire [34:0] outs = {busy, code_valid, code_ch, code, cmp_clk, sw};

  function automatic string out_name(input int i);
    if (i < 21)  return $sformatf("sw[%0d]", i);
    if (i == 21) return "cmp_clk";
    if (i < 32)  return $sformatf("code[%0d]", i - 22);
    if (i == 32) return "code_ch";
    if (i == 33) return "code_valid";
    return "busy";
  endfunction

  logic        armed = 1'b0;   // from rst_n's first assertion on
  logic [34:0] seen_unknown = '0;
  int          checks = 0;

  task automatic look(input string when);
    checks++;
    for (int i = 0; i < 35; i++)
      if ((outs[i] !== 1'b0 && outs[i] !== 1'b1) && !seen_unknown[i]) begin
        seen_unknown[i] = 1'b1;
        $display("UNKNOWN  %0t ns  %s is %b (%s)", $realtime, out_name(i), outs[i], when);
      end
  endtask

  always @(negedge rst_n) armed = 1'b1;
  always @(outs) if (armed) #0 look("on a change");
  always begin
    #(T/4);
    if (armed) look("periodic");
  end

  task automatic pulse_start(input real phase);
    @(posedge clk);
    #(phase*T) start = 1'b1;
    #(1.1*T)   start = 1'b0;
  endtask

  initial begin
    done = 1'b0;
    unknown_outputs = '0;
    #(2.37*T) rst_n = 1'b0;                 // first assertion, between edges
    #0.001 look("1 ps after reset");
    #(4.41*T) rst_n = 1'b1;                 // release between edges
    start = 1'b0;
    repeat (6) @(posedge clk);

    pulse_start(0.42);                       // frame 1
    wait (busy === 1'b1);
    wait (busy === 1'b0);
    repeat (3) @(posedge clk);

    vin0 = -0.20; vin1 = 0.47;
    pulse_start(0.77);                       // frame 2, cut by reset in cycle 6 of ch0
    wait (busy === 1'b1);
    #(17.63*T) rst_n = 1'b0;
    #(2.2*T)   rst_n = 1'b1;
    repeat (6) @(posedge clk);

    vin0 = 0.5*LSB; vin1 = 0.38 - 0.5;
    pulse_start(0.11);                       // frame 3
    wait (busy === 1'b1);
    wait (busy === 1'b0);
    repeat (5) @(posedge clk);

    unknown_outputs = $countones(seen_unknown);
    $display("okera_seq_reset_tb: %0d looks at all 35 outputs after reset, %0d bits ever unknown",
             checks, unknown_outputs);
    done = 1'b1;
  end

endmodule

`default_nettype wire
