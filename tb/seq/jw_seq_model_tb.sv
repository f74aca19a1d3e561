// Wake sequencer around the macro's real-number model

`timescale 1ns / 1ps

module jw_seq_model_tb;

  localparam real HALF_PERIOD_NS = 15.625;
  localparam real STEP_NS = 0.05;
  localparam real TONE_HZ = 500.0e6;
  localparam real PI = 3.141592653589793;
  localparam int  CLAMP_FLOOR = 7;

  logic       clk = 1'b0;
  logic       rst_n = 1'b0;
  logic       en = 1'b0;
  logic [3:0] cnt = 4'd0;
  logic       bias_en, clamp, ready;
  logic       gain_lo = 1'b0;

  real  vin = 0.0;
  real  vout, idd;
  logic gain_ok, early;

  real amp_v, a1_db, a1_lo_db, release_ns, switch_ns;
  logic [3:0] counts[4] = '{4'd0, 4'd1, 4'd10, 4'd15};
  int  failures = 0;
  int  failures_before = 0;

  jw_seq sequencer (
    .clk     (clk),
    .rst_n   (rst_n),
    .en      (en),
    .cnt     (cnt),
    .bias_en (bias_en),
    .clamp   (clamp),
    .ready   (ready)
  );

  jw_lna_rnm #(.PARAMS("jw_lna_rnm.params"), .STEP_NS(STEP_NS), .NOISE(1'b0)) model (
    .vin     (vin),
    .bias_en (bias_en),
    .clamp   (clamp),
    .gain_lo (gain_lo),
    .vout    (vout),
    .idd     (idd),
    .gain_ok (gain_ok),
    .early   (early)
  );

  function automatic real real_arg(input string name);
    real value;
    if (!$value$plusargs({name, "=%f"}, value)) $fatal(1, "jw_seq_model_tb: no +%0s", name);
    return value;
  endfunction

  task automatic fail(input string what);
    failures++;
    $display("jw_seq_model_tb: FAIL at %0t ps: %0s", $time, what);
  endtask

  // Clock and tone
  always #(HALF_PERIOD_NS) clk = ~clk;

  always #(STEP_NS) vin = amp_v * $sin(2.0 * PI * TONE_HZ * $realtime * 1.0e-9);

  // Check OUT while clamped or off, once a step and once an episode
  logic out_while_clamped = 1'b0;

  always #(STEP_NS) begin
    if ((clamp !== 1'b0 || bias_en !== 1'b1) && vout != 0.0) begin
      if (!out_while_clamped) fail($sformatf("OUT is %g V with CLAMP %b and BIAS_EN %b", vout, clamp, bias_en));
      out_while_clamped = 1'b1;
    end else begin
      out_while_clamped = 1'b0;
    end
  end

  // Check the sequencer's outputs against each other, 10 ps after any change
  logic ready_out_of_state = 1'b0;

  always @(bias_en, clamp, ready) begin
    #(0.01);
    if (ready === 1'b1 && (clamp !== 1'b0 || bias_en !== 1'b1)) begin
      if (!ready_out_of_state) fail($sformatf("READY high with CLAMP %b and BIAS_EN %b", clamp, bias_en));
      ready_out_of_state = 1'b1;
    end else begin
      ready_out_of_state = 1'b0;
    end
  end

  // Check the clamp hold: max(CNT, 7) whole cycles from BIAS_EN rising, CNT as sampled then
  realtime bias_rise = 0.0;
  int      hold_expected = 0;

  always @(posedge bias_en) begin
    bias_rise = $realtime;
    hold_expected = (int'(cnt) > CLAMP_FLOOR) ? int'(cnt) : CLAMP_FLOOR;
  end

  always @(negedge clamp) begin
    real cycles;
    cycles = ($realtime - bias_rise) / (2.0 * HALF_PERIOD_NS);
    if (bias_en !== 1'b1 || cycles < hold_expected - 0.01 || cycles > hold_expected + 0.01)
      fail($sformatf("CLAMP fell %.3f cycles after BIAS_EN, expected %0d", cycles, hold_expected));
  end

  // Check READY against the model's flag
  // The model sets its flag on the same clock edge, so the check waits 10 ps
  always @(posedge ready) #(0.01) if (early !== 1'b0) fail("READY rose while the model flags an unsettled gain");

  always @(posedge early) if (ready === 1'b1) fail("the model flags an unsettled gain while READY is high");

  // Check that a GAIN_LO edge moves none of the sequencer's outputs before the next CLK or EN edge
  // A second GAIN_LO edge inside the window is covered by the window of the first.
  int gain_edges = 0;
  int gain_windows = 0;

  always @(gain_lo) begin
    logic [2:0] held;
    held = {bias_en, clamp, ready};
    gain_windows++;
    fork : watch_outputs
      @(posedge clk);
      @(en);
      @(bias_en, clamp, ready) fail($sformatf("BIAS_EN, CLAMP, READY moved from %b after a GAIN_LO edge", held));
    join_any
    disable watch_outputs;
  end

  // Toggle GAIN_LO twice, 5 and 8 ns after a CLK edge, far from the next one
  task automatic toggle_gain_lo(input string what);
    logic [2:0] state;
    #(5.0);
    state = {bias_en, clamp, ready};
    gain_lo = !gain_lo;
    gain_edges++;
    #(3.0);
    gain_lo = !gain_lo;
    gain_edges++;
    if ({bias_en, clamp, ready} !== state)
      fail($sformatf("%0s: BIAS_EN, CLAMP, READY went from %b to %b across GAIN_LO", what, state, {bias_en, clamp, ready}));
  endtask

  // Tone amplitude at OUT over whole periods, from one period after the given wait
  task automatic measure_gain(input string what, input real expected_db, input real wait_ns);
    real sum_cos, sum_sin, t, gain_db;
    int  count;
    sum_cos = 0.0;
    sum_sin = 0.0;
    count = 0;
    #(wait_ns + 1.0e9 / TONE_HZ);
    repeat (20 * int'(1.0e9 / TONE_HZ / STEP_NS)) begin
      #(STEP_NS);
      t = $realtime * 1.0e-9;
      sum_cos += vout * $cos(2.0 * PI * TONE_HZ * t);
      sum_sin += vout * $sin(2.0 * PI * TONE_HZ * t);
      count++;
    end
    gain_db = 20.0 * $log10(2.0 * $sqrt(sum_cos * sum_cos + sum_sin * sum_sin) / count / amp_v);
    if (gain_db < expected_db - 1.0 || gain_db > expected_db + 1.0)
      fail($sformatf("%0s: gain %.2f dB after READY, expected %.2f dB", what, gain_db, expected_db));
  endtask

  // Wait for READY within the hold and the synchroniser, then check the gain
  task automatic expect_ready(input logic [3:0] count, input string what);
    int hold = (int'(count) > CLAMP_FLOOR) ? int'(count) : CLAMP_FLOOR;
    fork : wait_ready
      @(posedge ready);
      #((hold + 4) * 2.0 * HALF_PERIOD_NS);
    join_any
    disable wait_ready;
    if (ready !== 1'b1) fail($sformatf("%0s: no READY within %0d cycles", what, hold + 4));
    else measure_gain(what, a1_db, release_ns);
  endtask

  // Toggle GAIN_LO through a wake: while synchronising, as BIAS_EN rises and in the last clamped cycle
  task automatic toggle_through_wake(input logic [3:0] count, input string what);
    int hold = (int'(count) > CLAMP_FLOOR) ? int'(count) : CLAMP_FLOOR;
    @(posedge clk);
    toggle_gain_lo({what, ", GAIN_LO while synchronising"});
    @(posedge bias_en);
    toggle_gain_lo({what, ", GAIN_LO as BIAS_EN rises"});
    repeat (hold - 1) @(posedge clk);
    if (clamp !== 1'b1) fail($sformatf("%0s: CLAMP already low in the last clamped cycle", what));
    toggle_gain_lo({what, ", GAIN_LO in the last clamped cycle"});
  endtask

  // In Ready: toggle GAIN_LO, then hold it high and check the low gain, then go back to high gain
  task automatic low_gain_in_ready(input string what);
    @(posedge clk);
    toggle_gain_lo({what, ", GAIN_LO in Ready"});
    #(3.0);
    gain_lo = 1'b1;
    gain_edges++;
    measure_gain({what, ", low gain"}, a1_lo_db, switch_ns);
    @(posedge clk);
    #(5.0);
    gain_lo = 1'b0;
    gain_edges++;
    if (ready !== 1'b1 || clamp !== 1'b0) fail($sformatf("%0s: READY or CLAMP moved in low gain", what));
    #(switch_ns);
  endtask

  // Drop EN, check Off, and leave it low for a few cycles
  task automatic drop_en(input string what);
    en = 1'b0;
    #(1.0);
    if (bias_en !== 1'b0 || clamp !== 1'b1 || ready !== 1'b0)
      fail($sformatf("%0s: not Off after EN fell", what));
    toggle_gain_lo({what, ", GAIN_LO in Off"});
    #(3 * 2.0 * HALF_PERIOD_NS + 7.3 - 8.0);
    if (vout != 0.0) fail($sformatf("%0s: OUT not 0 in Off", what));
  endtask

  // Wake once, dropping EN in each state on the way and waking again each time
  task automatic wake_with_drops(input logic [3:0] count);
    string what;
    what = $sformatf("CNT %0d", count);
    cnt = count;

    // Off: a pulse of EN shorter than a cycle, across a rising CLK edge
    @(posedge clk);
    #(2.0 * HALF_PERIOD_NS - 5.0);
    en = 1'b1;
    #(9.0);
    drop_en({what, ", EN pulse in Off"});

    // Synchronising: EN drops before BIAS_EN rises
    en = 1'b1;
    @(posedge clk);
    #(2.0);
    drop_en({what, ", EN low before BIAS_EN"});

    // Clamped: EN drops a few cycles into the hold
    en = 1'b1;
    @(posedge bias_en);
    repeat (3) @(posedge clk);
    #(5.0);
    drop_en({what, ", EN low while clamped"});

    // On: a full wake with GAIN_LO toggled on the way and in Ready, then EN drops after READY
    en = 1'b1;
    fork
      expect_ready(count, {what, ", wake"});
      toggle_through_wake(count, what);
    join
    low_gain_in_ready(what);
    drop_en({what, ", EN low after READY"});

    // Wake again at once after the drop, at another phase of the clock
    #(11.1);
    en = 1'b1;
    expect_ready(count, {what, ", wake after a drop"});
    drop_en({what, ", end"});
  endtask

  task automatic report(input string what);
    if (failures == failures_before) $display("jw_seq_model_tb: %0s ok", what);
    else $display("jw_seq_model_tb: %0s FAILED, %0d failures", what, failures - failures_before);
    failures_before = failures;
  endtask

  initial begin
    amp_v = real_arg("amp_v");
    a1_db = real_arg("a1_db");
    a1_lo_db = real_arg("a1_lo_db");
    release_ns = real_arg("release_ns");
    switch_ns = real_arg("switch_ns");
    $display("jw_seq_model_tb: start, a1 %.2f dB, low gain %.2f dB, tone %.3g V at IN", a1_db, a1_lo_db, amp_v);
    #(40.0);
    rst_n = 1'b1;
    #(20.0);
    foreach (counts[k]) begin
      wake_with_drops(counts[k]);
      report($sformatf("CNT %0d", counts[k]));
    end
    if (gain_windows == 0) fail("no GAIN_LO edge was watched");
    $display("jw_seq_model_tb: %0d GAIN_LO edges watched in %0d windows", gain_edges, gain_windows);
    $display("model_bench_failures = %0d", failures);
    $finish;
  end

endmodule
