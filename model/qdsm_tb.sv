// Testbench of the modulator model: a complex tone in, both bitstreams to a file.
`timescale 1ns / 1fs

module qdsm_tb;

  localparam real PI = 3.14159265358979323846;

  logic       clk = 0;
  real        in_i = 0;
  real        in_q = 0;
  logic [6:0] code1 = 0;
  logic [6:0] code2 = 0;
  logic       dout_i, dout_q;
  real        zero1_hz, zero2_hz;

  qdsm_model dut (.*);

  function automatic int code_argument(string name);
    int value;
    if (!$value$plusargs({name, "=%d"}, value)) $fatal(1, "qdsm_tb: +%s= is missing", name);
    if (value < 0 || value > 127) $fatal(1, "qdsm_tb: %s = %0d is outside 0 to 127", name, value);
    return value;
  endfunction

  initial begin
    string out_file;
    real amplitude, tone_hz, phase_deg, half_period, phase;
    int samples, settle, fd;

    // STIMULUS
    if (!$value$plusargs("out=%s", out_file)) $fatal(1, "qdsm_tb: +out=FILE is missing");
    if (!$value$plusargs("amplitude=%g", amplitude)) $fatal(1, "qdsm_tb: +amplitude= is missing");
    if (!$value$plusargs("tone_hz=%g", tone_hz)) $fatal(1, "qdsm_tb: +tone_hz= is missing");
    if (!$value$plusargs("phase_deg=%g", phase_deg)) phase_deg = 0;
    if (!$value$plusargs("samples=%d", samples) || samples <= 0)
      $fatal(1, "qdsm_tb: +samples= is missing or not positive");
    if (!$value$plusargs("settle=%d", settle) || settle < 0)
      $fatal(1, "qdsm_tb: +settle= is missing or negative");
    code1 = 7'(code_argument("code1"));
    code2 = 7'(code_argument("code2"));

    wait (dut.ready);
    half_period = 0.5e9 / dut.fs_hz;
    fd = $fopen(out_file, "w");
    if (fd == 0) $fatal(1, "qdsm_tb: can't write %s", out_file);

    // CLOCK AND TONE
    for (int n = 0; n < settle + samples; n++) begin
      phase = 2 * PI * tone_hz * n / dut.fs_hz + phase_deg * PI / 180;
      in_i = amplitude * $cos(phase);
      in_q = amplitude * $sin(phase);
      #(half_period) clk = 1;
      #(half_period) clk = 0;
      if (n >= settle) $fwrite(fd, "%0d %0d\n", dout_i, dout_q);
    end
    $fclose(fd);
    $finish;
  end

endmodule
