// ----------------------------------------------------------------------------
// okera_model_run.sv  sequencer and model on waves or levels
// ----------------------------------------------------------------------------
// vvp run.vvp +codes=FILE +frames=N [+skip=K] (+wave0=FILE +wave1=FILE | +levels=FILE)
//   wave files: one tone a line, "frequency_hz amplitude_v phase_deg", summed as sines
//   levels file: "vin0 vin1" a line, one frame each, repeated from the top when it runs out
// Codes go to FILE as "frame channel code", frames counted from 0 after the skipped ones.
// The clock is 998.4 kHz and a frame 130 clocks, exactly 7680 frames/s (128 per 60 Hz cycle).
// The input is set at each rising edge to its value at the next falling edge, where C1 is
// fixed, so each channel is sampled at its own instant and ch1 32 clocks after ch0.
`timescale 1ns/1fs
`default_nettype none

module okera_model_run;

  localparam real T      = 1.0e3 / 0.9984;   // ns
  localparam int  CLOCKS = 130;              // a frame
  localparam real PI     = 3.14159265358979323846;

  // ---------------------------------------------------------------- options
  string codes_file, wave0_file, wave1_file, levels_file;
  int    frames, skip;
  bit    by_levels;

  // ---------------------------------------------------------------- stimulus
  localparam int MAX_TONES = 32;
  real tone_f[2*MAX_TONES], tone_a[2*MAX_TONES], tone_p[2*MAX_TONES];
  int  tones[2] = '{0, 0};
  real level0[$], level1[$];

  task automatic read_wave(input int ch, input string name);
    int fd, n;
    real f, a, p;
    fd = $fopen(name, "r");
    if (fd == 0) begin $display("okera_model_run: cannot read %s", name); $fatal(1); end
    while (!$feof(fd)) begin
      n = $fscanf(fd, "%f %f %f\n", f, a, p);
      if (n == 3 && tones[ch] < MAX_TONES) begin
        tone_f[ch*MAX_TONES + tones[ch]] = f;
        tone_a[ch*MAX_TONES + tones[ch]] = a;
        tone_p[ch*MAX_TONES + tones[ch]] = p;
        tones[ch]++;
      end else if (n > 0) begin $display("okera_model_run: bad line in %s", name); $fatal(1); end
      else if (n < 0) break;
      else begin $display("okera_model_run: bad line in %s", name); $fatal(1); end
    end
    $fclose(fd);
    if (tones[ch] == 0) begin $display("okera_model_run: no tone in %s", name); $fatal(1); end
  endtask

  task automatic read_levels(input string name);
    int fd, n;
    real a, b;
    fd = $fopen(name, "r");
    if (fd == 0) begin $display("okera_model_run: cannot read %s", name); $fatal(1); end
    while (!$feof(fd)) begin
      n = $fscanf(fd, "%f %f\n", a, b);
      if (n == 2) begin level0.push_back(a); level1.push_back(b); end
      else if (n < 0) break;
      else begin $display("okera_model_run: bad line in %s", name); $fatal(1); end
    end
    $fclose(fd);
    if (level0.size() == 0) begin $display("okera_model_run: no level in %s", name); $fatal(1); end
  endtask

  function automatic real wave(input int ch, input real t_ns);
    real s;
    s = 0.0;
    for (int i = ch*MAX_TONES; i < ch*MAX_TONES + tones[ch]; i++)
      s += tone_a[i] * $sin(2.0*PI*tone_f[i]*t_ns*1.0e-9 + tone_p[i]*PI/180.0);
    return s;
  endfunction

  // ---------------------------------------------------------------- converter
  logic        clk = 1'b0;
  logic        rst_n = 1'b0;
  logic        start = 1'b0;
  wire         cmp_hi, cmp_lo, cmp_clk, code_ch, code_valid, busy;
  wire  [20:0] sw;
  wire  [9:0]  code;
  real         vin0 = 0.0, vin1 = 0.0, y;

  always #(T/2) clk = ~clk;

  okera_seq seq (
      .clk(clk), .rst_n(rst_n), .start(start), .cmp_hi(cmp_hi), .cmp_lo(cmp_lo),
      .sw(sw), .cmp_clk(cmp_clk), .code(code), .code_ch(code_ch), .code_valid(code_valid),
      .busy(busy));

  okera_model #(.T_DECIDE(20.0)) model (
      .sw(sw), .cmp_clk(cmp_clk), .vin0(vin0), .vin1(vin1),
      .cmp_hi(cmp_hi), .cmp_lo(cmp_lo), .y(y));

  // ---------------------------------------------------------------- inputs
  int frame = -1;
  always @(posedge clk) begin
    if (by_levels) begin
      if (frame >= 0) begin
        vin0 = level0[frame % level0.size()];
        vin1 = level1[frame % level1.size()];
      end
    end else begin
      vin0 = wave(0, $realtime + T/2);
      vin1 = wave(1, $realtime + T/2);
    end
  end

  // ---------------------------------------------------------------- codes
  int fd_codes, written = 0;
  always @(posedge code_valid) begin
    #1;
    if (frame >= skip) begin
      $fdisplay(fd_codes, "%0d %0d %0d", frame - skip, code_ch, code);
      written++;
    end
  end

  // ---------------------------------------------------------------- run
  initial begin
    skip = 0;
    if (!$value$plusargs("codes=%s", codes_file)) begin
      $display("okera_model_run: +codes=FILE missing"); $fatal(1);
    end
    if (!$value$plusargs("frames=%d", frames) || frames < 1) begin
      $display("okera_model_run: +frames=N missing"); $fatal(1);
    end
    void'($value$plusargs("skip=%d", skip));
    by_levels = $value$plusargs("levels=%s", levels_file);
    if (by_levels) read_levels(levels_file);
    else if ($value$plusargs("wave0=%s", wave0_file) && $value$plusargs("wave1=%s", wave1_file)) begin
      read_wave(0, wave0_file);
      read_wave(1, wave1_file);
    end else begin
      $display("okera_model_run: +levels=FILE or +wave0=FILE +wave1=FILE needed"); $fatal(1);
    end
    fd_codes = $fopen(codes_file, "w");
    if (fd_codes == 0) begin $display("okera_model_run: cannot write %s", codes_file); $fatal(1); end

    // reset, then one start every frame, 0.3 clock after a rising edge and two clocks long
    repeat (5) @(posedge clk);
    #(0.2*T) rst_n = 1'b1;
    repeat (5) @(posedge clk);
    for (int k = 0; k < frames + skip; k++) begin
      frame = k;
      #(0.3*T) start = 1'b1;
      #(2.0*T) start = 1'b0;
      repeat (CLOCKS - 2) @(posedge clk);
    end
    repeat (CLOCKS) @(posedge clk);
    $fclose(fd_codes);
    if (written != 2*frames) begin
      $display("okera_model_run: %0d codes written, expected %0d", written, 2*frames); $fatal(1);
    end
    $display("okera_model_run: %0d frames, %0d codes to %s", frames, written, codes_file);
    $finish(0);
  end

endmodule

`default_nettype wire
