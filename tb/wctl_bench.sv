`timescale 1ns / 1ps

module wctl_bench;

  localparam real END = 400.0;

  int failures = 0;
  int checks = 0;

  task automatic check(input bit ok, input string name, input string detail);
    checks++;
    if (!ok) begin
      failures++;
      $display("fail: %s: %s", name, detail);
    end
  endtask

  logic done = 1'b0;

  // stop at eight phases after the rising edge at 34 ns
  wctl_case #(.NAME("phase0"), .STOP1(36.0), .STOP1_END(56.0)) phase0 (.done(done));
  wctl_case #(.NAME("phase1"), .STOP1(40.0), .STOP1_END(60.0)) phase1 (.done(done));
  wctl_case #(.NAME("phase2"), .STOP1(44.0), .STOP1_END(64.0)) phase2 (.done(done));
  wctl_case #(.NAME("phase3"), .STOP1(48.0), .STOP1_END(68.0)) phase3 (.done(done));
  wctl_case #(.NAME("phase4"), .STOP1(52.0), .STOP1_END(72.0)) phase4 (.done(done));
  wctl_case #(.NAME("phase5"), .STOP1(56.0), .STOP1_END(76.0)) phase5 (.done(done));
  wctl_case #(.NAME("phase6"), .STOP1(60.0), .STOP1_END(80.0)) phase6 (.done(done));
  wctl_case #(.NAME("phase7"), .STOP1(64.0), .STOP1_END(84.0)) phase7 (.done(done));

  // stop close to the falling edge at the ends of the allowed high time
  wctl_case #(.NAME("high_short"), .HIGH(12.8), .STOP1(46.3), .STOP1_END(60.0)) high_short (.done(done));
  wctl_case #(.NAME("high_long"), .HIGH(19.2), .STOP1(52.7), .STOP1_END(70.0)) high_long (.done(done));

  // short stop, second stop
  wctl_case #(.NAME("short_stop"), .STOP1(40.0), .STOP1_END(41.0)) short_stop (.done(done));
  wctl_case #(.NAME("second_stop"), .STOP1(40.0), .STOP1_END(60.0),
              .STOP2(100.0), .STOP2_END(120.0)) second_stop (.done(done));
  wctl_case #(.NAME("stop_after_held"), .STOP1(40.0), .STOP1_END(60.0),
              .STOP2(180.0), .STOP2_END(181.0)) stop_after_held (.done(done));

  // rst_n while writing, and between the closed gate and held
  wctl_case #(.NAME("reset_writing"), .RESET(70.0), .RESET_END(75.0)) reset_writing (.done(done));
  wctl_case #(.NAME("reset_wave_low"), .STOP1(40.0), .STOP1_END(60.0),
              .RESET(88.0), .RESET_END(93.0)) reset_wave_low (.done(done));
  wctl_case #(.NAME("reset_wave_high"), .STOP1(40.0), .STOP1_END(60.0),
              .RESET(104.0), .RESET_END(109.0)) reset_wave_high (.done(done));

  // rst_n after held, then a new record
  wctl_case #(.NAME("reset_held_low"), .STOP1(40.0), .STOP1_END(76.0),
              .RESET(180.0), .RESET_END(185.0), .STOP2(240.0), .STOP2_END(250.0)) reset_held_low (.done(done));
  wctl_case #(.NAME("reset_held_high"), .STOP1(40.0), .STOP1_END(76.0),
              .RESET(200.0), .RESET_END(205.0)) reset_held_high (.done(done));

  initial begin
    #(END);
    done = 1'b1;
    #1;
    $display("checks = %0d", checks);
    $display("failures = %0d", failures);
    $finish(0);
  end

endmodule


module wctl_case #(
  parameter string NAME = "",
  parameter real HIGH = 16.0,
  parameter real STOP1 = -1.0,
  parameter real STOP1_END = -1.0,
  parameter real STOP2 = -1.0,
  parameter real STOP2_END = -1.0,
  parameter real RESET = -1.0,
  parameter real RESET_END = -1.0
) (
  input logic done
);

  localparam real PERIOD = 32.0;
  localparam real FIRST_EDGE = 2.0;
  localparam real RELEASE = 10.0;
  localparam real SAMPLE = 0.1;
  localparam real TOLERANCE = 0.01;
  localparam int HELD_PERIODS = 3;

  logic clk = 1'b0;
  logic rst_n = 1'b1;
  logic stop = 1'b0;
  wire start, held;

  wctl dut (.clk(clk), .rst_n(rst_n), .stop(stop), .start(start), .held(held));

  // stimulus
  initial begin
    #(FIRST_EDGE);
    forever begin
      clk = 1'b1;
      #(HIGH);
      clk = 1'b0;
      #(PERIOD - HIGH);
    end
  end

  // rst_n needs an edge, since the registers reset on its falling edge
  initial begin
    #1 rst_n = 1'b0;
    #(RELEASE - $realtime) rst_n = 1'b1;
    if (RESET > 0) begin
      #(RESET - $realtime) rst_n = 1'b0;
      #(RESET_END - $realtime) rst_n = 1'b1;
    end
  end

  initial begin
    if (STOP1 > 0) begin
      #(STOP1) stop = 1'b1;
      #(STOP1_END - $realtime) stop = 1'b0;
    end
    if (STOP2 > 0) begin
      #(STOP2 - $realtime) stop = 1'b1;
      #(STOP2_END - $realtime) stop = 1'b0;
    end
  end

  // reference model
  bit stopped = 0;
  bit closing = 0;
  bit closed = 0;
  bit passing = 0;
  real closed_at = -1.0;
  logic expect_start = 1'b0;
  logic expect_held = 1'b0;

  always @(posedge stop) if (rst_n) stopped = 1;
  always @(negedge rst_n) begin
    stopped = 0;
    closing = 0;
    closed = 0;
    expect_held = 1'b0;
  end
  always @(negedge clk) begin
    expect_start = 1'b0;
    if (rst_n && stopped) closing = 1;
  end
  always @(posedge clk) begin
    if (rst_n && closing && !closed) begin
      closed = 1;
      closed_at = $realtime;
    end
    passing = !closed;
    expect_start = passing;
    if (closed && rst_n && $realtime > closed_at + HELD_PERIODS * PERIOD - TOLERANCE)
      expect_held = 1'b1;
  end

  // records
  int start_misses = 0, held_misses = 0;
  real start_miss_at = -1.0, held_miss_at = -1.0;
  int start_rises = 0, expected_rises = 0;
  real last_start_rise = -1.0, first_held_rise = -1.0;

  always @(posedge start) begin
    start_rises++;
    if (RESET < 0 || $realtime < RESET) last_start_rise = $realtime;
  end
  always @(posedge expect_start) expected_rises++;
  always @(posedge held) if (first_held_rise < 0) first_held_rise = $realtime;

  initial begin
    #(RELEASE + SAMPLE / 2);
    forever begin
      if (start !== expect_start) begin
        if (start_misses == 0) start_miss_at = $realtime;
        start_misses++;
      end
      if (held !== expect_held) begin
        if (held_misses == 0) held_miss_at = $realtime;
        held_misses++;
      end
      #(SAMPLE);
    end
  end

  // clock edges from the stop by the stated rule
  function automatic real next_fall(input real limit);
    real edge_time;
    edge_time = FIRST_EDGE + HIGH;
    while (edge_time <= limit) edge_time += PERIOD;
    return edge_time;
  endfunction

  function automatic real last_rise(input real limit);
    real edge_time;
    edge_time = FIRST_EDGE;
    while (edge_time + PERIOD < limit) edge_time += PERIOD;
    return edge_time;
  endfunction

  function automatic bit near(input real a, input real b);
    return a - b < TOLERANCE && b - a < TOLERANCE;
  endfunction

  // checks
  always @(posedge done) begin : judge
    real last_passed, closing_edge, held_due;

    wctl_bench.check(start_misses == 0 && start_rises == expected_rises, {NAME, " start"},
      $sformatf("%0d samples differ from the reference, first at %.2f ns, %0d pulses against %0d",
                start_misses, start_miss_at, start_rises, expected_rises));

    wctl_bench.check(held_misses == 0, {NAME, " held"},
      $sformatf("%0d samples differ from the reference, first at %.2f ns", held_misses, held_miss_at));

    if (STOP1 > 0) begin
      last_passed = last_rise(next_fall(STOP1));
      closing_edge = last_passed + PERIOD;
      held_due = closing_edge + HELD_PERIODS * PERIOD;

      if (RESET < 0 || RESET > closing_edge)
        wctl_bench.check(near(last_start_rise, last_passed), {NAME, " last passed edge"},
          $sformatf("last start at %.2f ns, expected at %.2f ns", last_start_rise, last_passed));

      if (RESET < 0 || RESET > held_due)
        wctl_bench.check(near(first_held_rise, held_due), {NAME, " held timing"},
          $sformatf("held rises at %.2f ns, due at %.2f ns", first_held_rise, held_due));
    end
  end

endmodule
