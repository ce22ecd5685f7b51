// Self-checking testbench of the balance monitor that ends the static-phase-error run.
`timescale 1ns/1ps

module balance_monitor_tb;

  localparam int START     = 4;
  localparam int MIN_CYCLE = 8;
  localparam int TOLERANCE = 164;

  logic        clk = 1'b0;
  logic        rst_n;
  logic [20:0] acc;
  logic        early;
  logic        boundary;
  logic        settled;

  int passed = 0;
  int failed = 0;
  int toggles;
  logic last_boundary;

  balance_monitor #(.START(START), .MIN_CYCLE(MIN_CYCLE), .TOLERANCE(TOLERANCE)) dut (.*);

  always #4 clk = ~clk;

  always @(posedge clk) begin
    last_boundary <= boundary;
    if (rst_n && boundary != last_boundary) toggles <= toggles + 1;
  end

  task automatic check(input bit ok, input string what);
    if (ok) passed++;
    else begin
      failed++;
      $display("FAIL %s at %0t: settled=%b toggles=%0d", what, $time, settled, toggles);
    end
  endtask

  // One limit cycle of length cycles: half late, half early, the code at mean (LSB) plus a triangle
  // of 40 LSB, and chatter cycles of an early sign inside the late half.
  task automatic limit_cycle(input int cycles, input int mean, input int chatter = 0);
    for (int n = 0; n < cycles; n++) begin
      @(negedge clk);
      early = (n >= cycles / 2) || (chatter > 0 && n == 1);
      acc   = 21'(mean + (n < cycles / 2 ? 40 * n / cycles : 40 - 40 * n / cycles));
    end
  endtask

  task automatic restart;
    rst_n = 1'b0;
    early = 1'b0;
    acc   = 21'd1_000_000;
    toggles = 0;
    repeat (2) @(negedge clk);
    rst_n = 1'b1;
    repeat (START + 2) @(negedge clk);
  endtask

  initial begin
    // EQUAL MEANS SETTLE AFTER TWO WHOLE CYCLES
    restart();
    limit_cycle(16, 1_000_000);
    check(!settled, "not settled after one cycle");
    limit_cycle(16, 1_000_000);
    limit_cycle(16, 1_000_000);
    @(negedge clk);
    check(settled, "settled after two equal cycles");
    check(toggles == 3, "three boundaries for two whole cycles");

    // A MEAN MOVING BY 0.05 CODE A CYCLE, EITHER WAY, NEVER SETTLES
    for (int direction = -1; direction <= 1; direction += 2) begin
      restart();
      for (int k = 0; k < 8; k++) limit_cycle(16, 1_000_000 + direction * k * 410);
      @(negedge clk);
      check(!settled, direction > 0 ? "rising mean not settled" : "falling mean not settled");
    end

    // WITHIN TOLERANCE EITHER WAY SETTLES
    for (int direction = -1; direction <= 1; direction += 2) begin
      restart();
      for (int k = 0; k < 4; k++) limit_cycle(16, 1_000_000 + direction * k * 100);
      @(negedge clk);
      check(settled, direction > 0 ? "rising by 0.012 code settled" : "falling by 0.012 code settled");
    end

    // CHATTER SHORTER THAN MIN_CYCLE DOES NOT SPLIT A CYCLE
    restart();
    for (int k = 0; k < 3; k++) limit_cycle(20, 1_000_000, 1);
    @(negedge clk);
    check(toggles == 3, "chatter left the boundaries at three");

    // UNEQUAL CYCLE LENGTHS ARE WEIGHTED BY THEIR COUNTS
    restart();
    limit_cycle(16, 1_000_000);
    limit_cycle(12, 1_000_000);
    limit_cycle(24, 1_000_000);
    @(negedge clk);
    check(settled, "unequal lengths with equal means settled");

    $display("balance_monitor_tb: %0d passed, %0d failed", passed, failed);
    if (failed != 0) $fatal(1, "balance_monitor_tb failed");
    $finish;
  end

endmodule
