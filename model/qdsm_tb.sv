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
    string out_file, replay_file, states_file;
    int states;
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
    if ($value$plusargs("replay=%s", replay_file)) begin
      replay(replay_file, fd, amplitude, tone_hz, phase_deg, half_period, settle, samples);
      $fclose(fd);
      $finish;
    end

    // A record for replay, in the replay's own format, when +states= names a file
    states = 0;
    if ($value$plusargs("states=%s", states_file)) begin
      states = $fopen(states_file, "w");
      if (states == 0) $fatal(1, "qdsm_tb: can't write %s", states_file);
    end

    // CLOCK AND TONE
    for (int n = 0; n < settle + samples; n++) begin
      phase = 2 * PI * tone_hz * n / dut.fs_hz + phase_deg * PI / 180;
      in_i = amplitude * $cos(phase);
      in_q = amplitude * $sin(phase);
      #(half_period) clk = 1;
      #(half_period) clk = 0;
      if (n >= settle) $fwrite(fd, "%0d %0d\n", dout_i, dout_q);
      if (n >= settle && states != 0)
        $fwrite(states, "%0d %0d %.9e %.9e %.9e %.9e %.9e %.9e %.9e %.9e\n", dout_i, dout_q, dut.z[0], dut.z[1],
                dut.z[2], dut.z[3], dut.z[4], dut.z[5], dut.z[6], dut.z[7]);
    end
    $fclose(fd);
    if (states != 0) $fclose(states);
    $finish;
  end

  // REPLAY
  // Each line of the record holds one edge: both decisions at that edge, then x and o of the four
  // integrators (1I, 1Q, 2I, 2Q) just before it. The model takes the decisions in place of its own,
  // restarts from the record's states at the first edge and every +restart= edges after it, and
  // writes its own states at every edge before any restart. The edges count from settle, so that
  // the tone keeps the phase it had in the record.
  task automatic replay(string file, int fd, real amplitude, real tone_hz, real phase_deg, real half_period,
                        int settle, int samples);
    int record, restart, count;
    int bit_i, bit_q;
    real state[8];
    real phase;

    if (!$value$plusargs("restart=%d", restart) || restart <= 0)
      $fatal(1, "qdsm_tb: +restart= is missing or not positive");
    record = $fopen(file, "r");
    if (record == 0) $fatal(1, "qdsm_tb: can't read %s", file);
    dut.forced = 1;
    for (int n = 0; n < samples; n++) begin
      count = $fscanf(record, "%d %d %g %g %g %g %g %g %g %g", bit_i, bit_q, state[0], state[1], state[2],
                      state[3], state[4], state[5], state[6], state[7]);
      if (count != 10) $fatal(1, "qdsm_tb: replay line %0d holds %0d of 10 values", n + 1, count);
      if (!(bit_i inside {0, 1}) || !(bit_q inside {0, 1}))
        $fatal(1, "qdsm_tb: replay line %0d has a decision other than 0 or 1", n + 1);
      phase = 2 * PI * tone_hz * (settle + n) / dut.fs_hz + phase_deg * PI / 180;
      in_i = amplitude * $cos(phase);
      in_q = amplitude * $sin(phase);
      dut.forced_bits[0] = bit_i[0];
      dut.forced_bits[1] = bit_q[0];
      #(half_period) clk = 1;
      #(half_period) clk = 0;
      if (n > 0) $fwrite(fd, "%.9e %.9e %.9e %.9e %.9e %.9e %.9e %.9e\n", dut.z[0], dut.z[1], dut.z[2],
                         dut.z[3], dut.z[4], dut.z[5], dut.z[6], dut.z[7]);
      else $fwrite(fd, "%.9e %.9e %.9e %.9e %.9e %.9e %.9e %.9e\n", state[0], state[1], state[2], state[3],
                   state[4], state[5], state[6], state[7]);
      if (n % restart == 0)
        for (int k = 0; k < 8; k++) dut.z[k] = state[k];
    end
    $fclose(record);
  endtask

endmodule
