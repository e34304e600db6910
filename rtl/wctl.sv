module wctl (
  input  logic clk,
  input  logic rst_n,
  input  logic stop,
  output logic start,
  output logic held
);

  logic captured;
  logic resolved;
  logic blocked;
  logic [1:0] count;

  // stop capture
  always_ff @(posedge stop or negedge rst_n)
    if (!rst_n) captured <= 1'b0;
    else        captured <= 1'b1;

  // resolve for half a period
  always_ff @(negedge clk or negedge rst_n)
    if (!rst_n) resolved <= 1'b0;
    else        resolved <= captured;

  // launch gate
  // The latch is open only while clk is low, so blocked never moves under a high clock
  // and start cannot be clipped. It is cleared through resolved alone: a reset of its
  // own would drop it under a high clock and raise start without a clock edge.
  always_latch
    if (!clk) blocked = resolved;

  assign start = clk & ~blocked;

  // hold timer on blocked edges
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      count <= 2'd0;
      held  <= 1'b0;
    end else if (blocked && !held) begin
      if (count == 2'd3) held  <= 1'b1;
      else               count <= count + 2'd1;
    end

endmodule
