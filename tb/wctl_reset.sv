`timescale 1ns / 1ps

module wctl_reset;

  localparam real PERIOD = 32.0;
  localparam real HIGH = 16.0;
  localparam real RESET = 1.0;
  localparam real RELEASE = 70.0;
  localparam real END = 200.0;
  localparam real SAMPLE = 0.5;

  logic clk = 1'b0;
  logic rst_n = 1'b1;
  logic stop = 1'b0;
  wire start, held;

  wctl dut (.clk(clk), .rst_n(rst_n), .stop(stop), .start(start), .held(held));

  initial begin
    #(PERIOD / 2);
    forever begin
      clk = 1'b1;
      #(HIGH);
      clk = 1'b0;
      #(PERIOD - HIGH);
    end
  end

  // the falling edge wakes the registers' reset in the model
  initial begin
    #(RESET) rst_n = 1'b0;
    #(RELEASE - RESET) rst_n = 1'b1;
  end

  int start_unknown = 0;
  int held_unknown = 0;
  real start_seen = -1.0;
  real held_seen = -1.0;

  initial begin
    #(RELEASE + SAMPLE / 2);
    while ($realtime < END) begin
      if ($isunknown(start) && !start_unknown) begin
        start_unknown = 1;
        start_seen = $realtime;
      end
      if ($isunknown(held) && !held_unknown) begin
        held_unknown = 1;
        held_seen = $realtime;
      end
      #(SAMPLE);
    end
    if (start_unknown) $display("start unknown at %.2f ns after reset", start_seen);
    if (held_unknown) $display("held unknown at %.2f ns after reset", held_seen);
    $display("unknown_outputs = %0d", start_unknown + held_unknown);
    $finish(0);
  end

endmodule
