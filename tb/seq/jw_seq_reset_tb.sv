// Wake sequencer reset test

module jw_seq_reset_tb;

  timeunit 1ns;
  timeprecision 1ps;

  logic       clk = 1'b0;
  logic       rst_n = 1'bx;
  logic       en = 1'bx;
  logic [3:0] cnt = 4'bxxxx;
  logic       bias_en;
  logic       clamp;
  logic       ready;

  int bad_outputs = 0;

  jw_seq dut (
    .clk     (clk),
    .rst_n   (rst_n),
    .en      (en),
    .cnt     (cnt),
    .bias_en (bias_en),
    .clamp   (clamp),
    .ready   (ready)
  );

  // Count each output that is unknown or away from its Off level
  task automatic check_off(input string what);
    int bad;
    bad = (bias_en !== 1'b0) + (clamp !== 1'b1) + (ready !== 1'b0);
    bad_outputs += bad;
    $display("jw_seq_reset_tb: %s: bias_en %b clamp %b ready %b", what, bias_en, clamp, ready);
    if (bad != 0)
      $display("jw_seq_reset_tb: FAIL, %0d outputs not at a known Off level", bad);
  endtask

  initial begin
    $display("jw_seq_reset_tb: start, flops and inputs unknown, CLK held low");
    #5;
    $display("jw_seq_reset_tb: before reset: bias_en %b clamp %b ready %b", bias_en, clamp, ready);

    // Assert RST_N with EN and CNT still unknown
    rst_n = 1'b0;
    #1;
    check_off("RST_N low, no clock edge");

    // Release RST_N with EN high and the clock stopped
    en = 1'b1;
    cnt = 4'd10;
    #10;
    rst_n = 1'b1;
    #100;
    check_off("RST_N released, EN high, no clock edge");

    $display("reset_x_outputs = %0d", bad_outputs);
    $finish;
  end

endmodule
