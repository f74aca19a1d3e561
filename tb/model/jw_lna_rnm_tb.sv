// Runs of the real-number model for the model bench

`timescale 1ns / 1ps

module jw_lna_rnm_tb;

  parameter bit NOISE = 1'b1;

  localparam real STEP_NS = 0.05;
  localparam real PI = 3.141592653589793;

  // 32 MHz clock and EN as in the wake benches: CLK rises at 10 ns and every 31.25 ns, EN at 72.8 ns
  localparam real CLK_FIRST_NS = 10.0;
  localparam real HALF_PERIOD_NS = 15.625;
  localparam real EN_NS = 72.8;

  string mode, params, out_name;
  real amp_v, tone_hz, second_hz, noise_v, bias_ns, clamp_ns, start_ns, length_ns, edge_ns;
  int cnt, samples, seed, lo_before;

  real  vin = 0.0;
  real  vout, idd;
  logic gain_ok, early;

  // Sequencer, for the wake run
  logic       clk = 1'b0;
  logic       rst_n = 1'b1;
  logic       en = 1'b0;
  logic [3:0] cnt_pins = 4'd0;
  logic       seq_bias_en, seq_clamp, ready;

  // Control, from the sequencer or from given edge times
  logic bias_en, clamp;
  logic direct = 1'b0;
  logic direct_bias_en = 1'b0;
  logic direct_clamp = 1'b1;
  logic gain_lo = 1'b0;

  assign bias_en = direct ? direct_bias_en : seq_bias_en;
  assign clamp   = direct ? direct_clamp   : seq_clamp;

  jw_seq sequencer (
    .clk     (clk),
    .rst_n   (rst_n),
    .en      (en),
    .cnt     (cnt_pins),
    .bias_en (seq_bias_en),
    .clamp   (seq_clamp),
    .ready   (ready)
  );

  jw_lna_rnm #(.PARAMS("jw_lna_rnm.params"), .STEP_NS(STEP_NS), .NOISE(NOISE)) model (
    .vin     (vin),
    .bias_en (bias_en),
    .clamp   (clamp),
    .gain_lo (gain_lo),
    .vout    (vout),
    .idd     (idd),
    .gain_ok (gain_ok),
    .early   (early)
  );

  // Read a plusarg or stop
  function automatic real real_arg(input string name);
    real value;
    if (!$value$plusargs({name, "=%f"}, value)) $fatal(1, "jw_lna_rnm_tb: no +%0s", name);
    return value;
  endfunction

  // Tone DFT over the measurement window, one bin a frequency
  real frequencies[4];
  real sum_cos[4], sum_sin[4], in_cos, in_sin;
  int  counted = 0;
  real t_gain_ok = -1.0, t_ready = -1.0, t_en = -1.0;
  int  fd_out = 0;

  always @(posedge gain_ok) if (t_gain_ok < 0.0) t_gain_ok = $realtime;
  always @(posedge ready) if (t_ready < 0.0) t_ready = $realtime;

  // Drive the input 20 ps into each step and sample the output 15 ps later
  task automatic run_samples(input real stop_ns);
    real t;
    while ($realtime < stop_ns) begin
      #(0.02);
      t = $realtime * 1.0e-9;
      if (mode == "noise")
        vin = noise_v * ($dist_normal(seed, 0, 1000000) / 1.0e6);
      else if (mode == "twotone")
        vin = amp_v * ($sin(2.0 * PI * tone_hz * t) + $sin(2.0 * PI * second_hz * t));
      else
        vin = amp_v * $sin(2.0 * PI * tone_hz * t);
      #(0.015);
      if (mode == "noise" && $realtime >= start_ns && counted < samples) begin
        $fwrite(fd_out, "%.6e\n", vout);
        counted++;
      end else if ($realtime >= start_ns && $realtime < start_ns + length_ns) begin
        for (int k = 0; k < 4; k++) begin
          sum_cos[k] += vout * $cos(2.0 * PI * frequencies[k] * t);
          sum_sin[k] += vout * $sin(2.0 * PI * frequencies[k] * t);
        end
        in_cos += vin * $cos(2.0 * PI * tone_hz * t);
        in_sin += vin * $sin(2.0 * PI * tone_hz * t);
        counted++;
      end
      #(STEP_NS - 0.035);
    end
  endtask

  function automatic real amplitude(input real c, input real s);
    return 2.0 * $sqrt(c * c + s * s) / counted;
  endfunction

  // Tone amplitude at OUT on each whole period from 20 ns before the edge, the first ten before it
  localparam int MAX_PERIODS = 2000;
  real period_amplitude[MAX_PERIODS];
  int  periods = 0;

  task automatic track_periods(input real edge_time);
    real period_ns, t, c, s;
    int  per_period;
    period_ns = 1.0e9 / tone_hz;
    per_period = int'(period_ns / STEP_NS);
    while (periods < MAX_PERIODS && $realtime + period_ns <= edge_time + length_ns) begin
      c = 0.0;
      s = 0.0;
      repeat (per_period) begin
        #(0.02);
        t = $realtime * 1.0e-9;
        vin = amp_v * $sin(2.0 * PI * tone_hz * t);
        #(0.015);
        c += vout * $cos(2.0 * PI * tone_hz * t);
        s += vout * $sin(2.0 * PI * tone_hz * t);
        #(STEP_NS - 0.035);
      end
      period_amplitude[periods] = 2.0 * $sqrt(c * c + s * s) / per_period;
      periods++;
    end
  endtask

  // Time from the edge to the start of the first period after it from which every period stays within 1 dB of the last
  function automatic real settled_after(input int count);
    real final_v, band;
    int  first;
    final_v = period_amplitude[count - 1];
    band = 10.0 ** (1.0 / 20.0);
    first = count - 1;
    while (first > 10 && period_amplitude[first - 1] >= final_v / band && period_amplitude[first - 1] <= final_v * band)
      first--;
    return (first - 10) * 1.0e9 / tone_hz;
  endfunction

  // Run the clock from its first edge
  initial begin
    #(CLK_FIRST_NS);
    forever begin
      clk = 1'b1;
      #(HALF_PERIOD_NS);
      clk = 1'b0;
      #(HALF_PERIOD_NS);
    end
  end

  initial begin
    for (int k = 0; k < 4; k++) begin
      sum_cos[k] = 0.0;
      sum_sin[k] = 0.0;
    end
    in_cos = 0.0;
    in_sin = 0.0;
    if (!$value$plusargs("mode=%s", mode)) $fatal(1, "jw_lna_rnm_tb: no +mode");
    if ($value$plusargs("gain_lo=%d", lo_before)) gain_lo = (lo_before != 0);
    tone_hz = 500.0e6;
    second_hz = 510.0e6;
    frequencies[0] = 500.0e6;
    frequencies[1] = 510.0e6;
    frequencies[2] = 490.0e6;
    frequencies[3] = 520.0e6;

    // One tone or two, clamp released once the bias has settled; the window holds 500 whole periods
    if (mode == "gain" || mode == "twotone") begin
      amp_v = real_arg("amp_v");
      direct = 1'b1;
      direct_bias_en = 1'b1;
      #(real_arg("clamp_ns"));
      direct_clamp = 1'b0;
      start_ns = real_arg("start_ns");
      length_ns = 1000.0;
      run_samples(start_ns + length_ns);
      $display("in_amplitude_v = %.6e", 2.0 * $sqrt(in_cos * in_cos + in_sin * in_sin) / counted);
      $display("out_500m_v = %.6e", amplitude(sum_cos[0], sum_sin[0]));
      $display("out_510m_v = %.6e", amplitude(sum_cos[1], sum_sin[1]));
      $display("out_490m_v = %.6e", amplitude(sum_cos[2], sum_sin[2]));
      $display("out_520m_v = %.6e", amplitude(sum_cos[3], sum_sin[3]));
      $display("supply_a = %.6e", idd);
    end

    // Noise at the input, as the port's own at the IN pin; samples of vout to a file
    else if (mode == "noise") begin
      noise_v = real_arg("noise_v");
      seed = int'(real_arg("seed"));
      samples = int'(real_arg("samples"));
      if (!$value$plusargs("out=%s", out_name)) $fatal(1, "jw_lna_rnm_tb: no +out");
      fd_out = $fopen(out_name, "w");
      if (fd_out == 0) $fatal(1, "jw_lna_rnm_tb: cannot write %0s", out_name);
      direct = 1'b1;
      direct_bias_en = 1'b1;
      #(real_arg("clamp_ns"));
      direct_clamp = 1'b0;
      start_ns = real_arg("start_ns");
      run_samples(start_ns + samples * STEP_NS + 1.0);
      $fclose(fd_out);
      $display("noise_samples = %0d", counted);
    end

    // Wake through the sequencer, EN at the wake benches' time
    else if (mode == "wake") begin
      amp_v = real_arg("amp_v");
      cnt_pins = 4'(int'(real_arg("cnt")));
      fork
        begin
          #(EN_NS);
          en = 1'b1;
          t_en = $realtime;
        end
        run_samples(real_arg("stop_ns"));
      join
      if (t_ready < 0.0 || t_gain_ok < 0.0) $fatal(1, "jw_lna_rnm_tb: READY or the gain never came");
      $display("ready_ns = %.4f", t_ready - t_en);
      $display("ok_ns = %.4f", t_gain_ok - t_en);
      $display("early = %0d", early);
    end

    // BIAS_EN and CLAMP at given times, as a transistor run drove them
    else if (mode == "edges") begin
      direct = 1'b1;
      amp_v = 0.0;
      bias_ns = real_arg("bias_ns");
      clamp_ns = real_arg("clamp_ns");
      fork
        begin
          #(bias_ns);
          direct_bias_en = 1'b1;
        end
        begin
          #(clamp_ns);
          direct_clamp = 1'b0;
        end
        run_samples(real_arg("stop_ns"));
      join
      if (t_gain_ok < 0.0) $fatal(1, "jw_lna_rnm_tb: the gain never came");
      $display("ok_ns = %.4f", t_gain_ok);
      $display("early = %0d", early);
    end

    // One tone across a GAIN_LO edge, on and settled: the tone's amplitude on whole periods from the
    // edge, and the start of the first period from which it stays within 1 dB of its final value
    else if (mode == "switch") begin
      amp_v = real_arg("amp_v");
      edge_ns = real_arg("edge_ns");
      length_ns = real_arg("stop_ns") - edge_ns;
      direct = 1'b1;
      direct_bias_en = 1'b1;
      #(real_arg("clamp_ns"));
      direct_clamp = 1'b0;
      start_ns = edge_ns - 20.0;
      run_samples(start_ns);
      fork
        begin
          #(edge_ns - $realtime);
          gain_lo = !gain_lo;
        end
        track_periods(edge_ns);
      join
      $display("out_before_v = %.6e", period_amplitude[0]);
      $display("out_after_v = %.6e", period_amplitude[periods - 1]);
      $display("switch_ns = %.4f", settled_after(periods));
    end

    else $fatal(1, "jw_lna_rnm_tb: unknown mode %0s", mode);
    $finish;
  end

endmodule
