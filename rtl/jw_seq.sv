// Wake sequencer

module jw_seq (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       en,
  input  logic [3:0] cnt,
  output logic       bias_en,
  output logic       clamp,
  output logic       ready
);

  // Shortest clamp hold in cycles of the 32 MHz CLK: the bias lines settle within it at the
  // slowest corner, so no CNT can raise READY before the gain has settled.
  localparam logic [3:0] CLAMP_FLOOR = 4'd7;

  logic       clear_n;
  logic       en_meta;
  logic [3:0] count;

  // Clear on EN low as on RST_N, with no clock edge, so CLK may stop in Off.
  // The release of clear_n is asynchronous and only en_meta can catch it badly. Every other
  // flop keeps its clear value until bias_en rises, or is reloaded before it is used (count).
  assign clear_n = rst_n & en;

  // Synchronise the release of EN
  always_ff @(posedge clk or negedge clear_n) begin
    if (!clear_n) begin
      en_meta <= 1'b0;
      bias_en <= 1'b0;
    end else begin
      en_meta <= 1'b1;
      bias_en <= en_meta;
    end
  end

  // Hold the clamp for max(cnt, CLAMP_FLOOR) cycles, then release it and raise ready
  always_ff @(posedge clk or negedge clear_n) begin
    if (!clear_n) begin
      count <= 4'd0;
      clamp <= 1'b1;
      ready <= 1'b0;
    end else if (!bias_en) begin
      count <= (cnt < CLAMP_FLOOR) ? CLAMP_FLOOR : cnt;
    end else if (clamp) begin
      if (count <= 4'd1) begin
        clamp <= 1'b0;
        ready <= 1'b1;
      end else begin
        count <= count - 4'd1;
      end
    end
  end

endmodule
