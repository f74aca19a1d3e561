// Wake sequencer testbench

module jw_seq_tb;

  timeunit 1ns;
  timeprecision 1ps;

  // 32 MHz
  localparam real HALF_PERIOD = 15.625;

  // Shortest clamp hold that the sequencer must keep, whatever CNT asks for
  localparam int CLAMP_FLOOR = 7;

  logic       clk = 1'b0;
  logic       rst_n = 1'b1;
  logic       en = 1'b0;
  logic [3:0] cnt = 4'd0;
  logic       bias_en;
  logic       clamp;
  logic       ready;

  int edges = 0;
  int checks = 0;
  int failures = 0;
  int failures_before = 0;

  jw_seq dut (
    .clk     (clk),
    .rst_n   (rst_n),
    .en      (en),
    .cnt     (cnt),
    .bias_en (bias_en),
    .clamp   (clamp),
    .ready   (ready)
  );

  // Clamp hold in cycles for a count
  function automatic int hold_of(input logic [3:0] count);
    return (int'(count) > CLAMP_FLOOR) ? int'(count) : CLAMP_FLOOR;
  endfunction

  // Compare the outputs with their expected values
  task automatic expect_outputs(input logic bias_expected, input logic clamp_expected,
                                input logic ready_expected, input string what);
    checks++;
    if (bias_en !== bias_expected || clamp !== clamp_expected || ready !== ready_expected) begin
      failures++;
      $display("jw_seq_tb: FAIL at %0t ps, %s: bias_en %b clamp %b ready %b, expected %b %b %b",
               $time, what, bias_en, clamp, ready, bias_expected, clamp_expected, ready_expected);
    end
  endtask

  task automatic expect_off(input string what);
    expect_outputs(1'b0, 1'b1, 1'b0, what);
  endtask

  // Raise the clock and check the outputs 1 ns later, leaving the clock high
  task automatic edge_and_check(input logic bias_expected, input logic clamp_expected,
                                input logic ready_expected, input string what);
    clk = 1'b1;
    edges++;
    #1;
    expect_outputs(bias_expected, clamp_expected, ready_expected,
                   $sformatf("%s, edge %0d", what, edges));
  endtask

  // Finish the clock period begun by edge_and_check
  task automatic finish_cycle();
    #(HALF_PERIOD - 1.0);
    clk = 1'b0;
    #(HALF_PERIOD);
  endtask

  // Check that the clock alone keeps the sequencer in Off
  task automatic expect_off_cycles(input int cycles, input string what);
    for (int k = 0; k < cycles; k++) begin
      edge_and_check(1'b0, 1'b1, 1'b0, what);
      finish_cycle();
    end
  endtask

  // Follow the wake sequence edge by edge after EN or RST_N was released 1 ns after an edge
  // Edge 1 loads the first synchroniser flop, edge 2 raises BIAS_EN and samples CNT, and
  // edge 2 + hold releases CLAMP and raises READY together. The task returns 1 ns after
  // edge last_edge with the clock high. A new CNT is applied after edge change_edge.
  task automatic expect_wake(input int hold, input int last_edge, input string what,
                             input int change_edge = 0, input logic [3:0] cnt_after = 4'd0);
    for (int k = 1; k <= last_edge; k++) begin
      if (k > 1)
        finish_cycle();
      edge_and_check(k >= 2, k < hold + 2, k >= hold + 2, what);
      if (k == change_edge)
        cnt = cnt_after;
    end
  endtask

  // Start from Off with the clock low, raise EN just after an edge and run to READY
  task automatic wake(input logic [3:0] count, input int hold, input string what,
                      input int change_edge = 0, input logic [3:0] cnt_after = 4'd0);
    cnt = count;
    edge_and_check(1'b0, 1'b1, 1'b0, {what, ", before EN"});
    en = 1'b1;
    expect_off({what, ", EN just raised"});
    finish_cycle();
    expect_wake(hold, hold + 4, what, change_edge, cnt_after);
  endtask

  // Drop EN between edges and check Off before any further edge
  task automatic drop_en(input string what);
    #2;
    en = 1'b0;
    #1;
    expect_off({what, ", EN dropped"});
  endtask

  // Wake from Off with the clock low, drop EN 1 ns after edge drop_edge and check that
  // the clock alone then keeps the sequencer in Off
  task automatic abort_wake(input logic [3:0] count, input int drop_edge, input string what);
    cnt = count;
    edge_and_check(1'b0, 1'b1, 1'b0, {what, ", before EN"});
    en = 1'b1;
    finish_cycle();
    expect_wake(hold_of(count), drop_edge, what);
    drop_en(what);
    finish_cycle();
    expect_off_cycles(hold_of(count) + 3, {what, ", after EN low"});
  endtask

  // Report one group of checks
  task automatic report(input string what);
    if (failures == failures_before)
      $display("jw_seq_tb: %s ok", what);
    else
      $display("jw_seq_tb: %s FAILED, %0d failures", what, failures - failures_before);
    failures_before = failures;
  endtask

  initial begin
    $display("jw_seq_tb: start");

    // Power up with EN low and no clock
    #1;
    expect_off("power-up, no clock");
    rst_n = 1'b0;
    #1;
    expect_off("RST_N low, no clock");
    #5;
    rst_n = 1'b1;
    #1;
    expect_off("RST_N released, EN low, no clock");
    expect_off_cycles(3, "EN low, clock running");
    report("power-up and Off");

    // Wake at every count, then drop EN with the clock stopped low
    for (int i = 0; i < 16; i++) begin
      logic [3:0] count;
      int hold;
      count = 4'(i);
      hold = hold_of(count);
      wake(count, hold, $sformatf("wake with CNT %0d", count));
      finish_cycle();
      #500;
      drop_en($sformatf("CNT %0d, Ready, clock stopped low", count));
      #1000;
      expect_off("still Off after 1 us with no clock");
      expect_off_cycles(2, "clock back, EN low");
      report($sformatf("wake with CNT %0d, clamp hold %0d", count, hold));
    end

    // Sample CNT once, when BIAS_EN rises
    // CNT moves between 15 and 0, whose holds differ for any floor below 15.
    wake(4'd15, hold_of(4'd0), "CNT 15 changed to 0 before the sampling edge", 1, 4'd0);
    drop_en("Ready");
    finish_cycle();
    wake(4'd15, hold_of(4'd15), "CNT 15 changed to 0 after the sampling edge", 2, 4'd0);
    drop_en("Ready");
    finish_cycle();
    wake(4'd0, hold_of(4'd0), "CNT 0 changed to 15 while clamped", 4, 4'd15);
    drop_en("Ready");
    finish_cycle();
    report("CNT sampled once");

    // Toggle EN in Off: a pulse between edges never reaches BIAS_EN
    cnt = 4'd4;
    edge_and_check(1'b0, 1'b1, 1'b0, "Off");
    en = 1'b1;
    #5;
    en = 1'b0;
    #1;
    expect_off("EN pulse between edges");
    finish_cycle();
    expect_off_cycles(4, "after an EN pulse in Off");
    report("EN toggled in Off");

    // Toggle EN in the synchroniser: one edge seen, then EN low
    edge_and_check(1'b0, 1'b1, 1'b0, "Off");
    en = 1'b1;
    finish_cycle();
    expect_wake(hold_of(4'd4), 1, "synchroniser");
    drop_en("synchroniser");
    finish_cycle();
    expect_off_cycles(4, "after EN low in the synchroniser");
    report("EN toggled in the synchroniser");

    // Toggle EN while clamped, then wake again from the start
    wake(4'd10, hold_of(4'd10), "warm-up");
    drop_en("Ready");
    finish_cycle();
    edge_and_check(1'b0, 1'b1, 1'b0, "Off");
    en = 1'b1;
    finish_cycle();
    expect_wake(hold_of(4'd10), 5, "clamped");
    drop_en("clamped, clock running");
    finish_cycle();
    expect_off_cycles(2, "after EN low while clamped");
    wake(4'd2, hold_of(4'd2), "wake after EN low while clamped");
    report("EN toggled while clamped");

    // Toggle EN in Ready with the clock running, then wake again
    drop_en("Ready, clock running");
    finish_cycle();
    expect_off_cycles(2, "after EN low in Ready");
    wake(4'd5, hold_of(4'd5), "wake after EN low in Ready");
    report("EN toggled in Ready");

    // Drop EN while clamped with the clock stopped high
    drop_en("Ready");
    finish_cycle();
    edge_and_check(1'b0, 1'b1, 1'b0, "Off");
    en = 1'b1;
    finish_cycle();
    expect_wake(hold_of(4'd5), 4, "clamped, clock to stop high");
    #300;
    drop_en("clamped, clock stopped high");
    #1000;
    expect_off("still Off after 1 us, clock high");
    finish_cycle();
    expect_off_cycles(2, "clock back, EN low");
    report("EN low while clamped, clock stopped");

    // Drop EN in the synchroniser, in the first and the last clamped cycle and in the first
    // Ready cycle, at every count, and check a whole wake after each
    for (int i = 0; i < 16; i++) begin
      logic [3:0] count;
      int hold;
      count = 4'(i);
      hold = hold_of(count);
      abort_wake(count, 1, $sformatf("CNT %0d, EN low in the synchroniser", count));
      abort_wake(count, 2, $sformatf("CNT %0d, EN low in the first clamped cycle", count));
      abort_wake(count, hold + 1, $sformatf("CNT %0d, EN low in the last clamped cycle", count));
      abort_wake(count, hold + 2, $sformatf("CNT %0d, EN low in the first Ready cycle", count));
      wake(count, hold, $sformatf("CNT %0d, wake after EN toggled in each state", count));
      drop_en("Ready");
      finish_cycle();
      report($sformatf("EN toggled in each state, CNT %0d, clamp hold %0d", count, hold));
    end

    // Reset while clamped with no clock edge, and release with EN high
    edge_and_check(1'b0, 1'b1, 1'b0, "Off");
    en = 1'b1;
    cnt = 4'd6;
    finish_cycle();
    expect_wake(hold_of(4'd6), 5, "clamped, before reset");
    finish_cycle();
    #200;
    rst_n = 1'b0;
    #1;
    expect_off("RST_N low while clamped, clock stopped");
    #1000;
    expect_off("RST_N low, 1 us later");
    rst_n = 1'b1;
    #1;
    expect_off("RST_N released, EN high, clock stopped");
    #1000;
    expect_off("RST_N released, 1 us later, clock stopped");
    expect_wake(hold_of(4'd6), hold_of(4'd6) + 4, "wake after the release of RST_N");
    report("reset while clamped, no clock edge");

    // Reset in Ready with no clock edge
    finish_cycle();
    #500;
    rst_n = 1'b0;
    #1;
    expect_off("RST_N low in Ready, clock stopped");
    #500;
    en = 1'b0;
    rst_n = 1'b1;
    #1;
    expect_off("RST_N released, EN low");
    expect_off_cycles(3, "after reset in Ready");
    report("reset in Ready, no clock edge");

    $display("jw_seq_tb: %0d checks, %0d clock edges", checks, edges);
    $display("bench_failures = %0d", failures);
    $finish;
  end

endmodule
