// Self-checking testbench of the lock-hold wrapper: held rises HOLD reference cycles after lock.
`timescale 1ns/1ps

module lock_hold_cosim_tb;

  localparam int HOLD = 20;

  logic        clk = 1'b0;
  logic        rst_n = 1'b0;
  logic        early = 1'b0;
  logic        fb = 1'b0;
  logic [20:0] out;
  int          lock_edge;
  int          held_edge;
  int          edge_count;

  int passed = 0;
  int failed = 0;

  // Manual, warm and enabled from reset with 4-cycle lock windows (CTRL 0x75) and a 4-cycle
  // acquisition phase (LOOP 0xc3), so that lock sets four windows into tracking.
  lock_hold_cosim #(
    .CTRL (8'h75),
    .LOOP (8'hc3),
    .HOLD (HOLD)
  ) dut (
    .in  ({fb, early, rst_n, clk}),
    .out (out)
  );

  always #4 clk = ~clk;
  // fb rises with each reference edge, so that every window counts its feedback edges exactly;
  // the sign alternates, so that every window holds both.
  always @(posedge clk) begin
    #0.5 fb = 1'b1;
    #1.0 early = ~early;
    #2.5 fb = 1'b0;
  end

  task automatic check(input bit ok, input string what);
    if (ok) passed++;
    else begin
      failed++;
      $display("FAIL %s at %0t: locked=%b held=%b lock_edge=%0d held_edge=%0d", what, $time, out[17], out[20],
               lock_edge, held_edge);
    end
  endtask

  initial begin
    lock_edge = -1;
    held_edge = -1;
    edge_count = 0;
    #10 rst_n = 1'b1;
    repeat (200) begin
      @(negedge clk);
      edge_count++;
      if (out[17] && lock_edge < 0) lock_edge = edge_count;
      if (out[20] && held_edge < 0) held_edge = edge_count;
      if (held_edge < 0 && out[20] !== 1'b0) check(1'b0, "held is low before it rises");
    end
    check(lock_edge > 0, "the controller locks");
    check(held_edge - lock_edge == HOLD, $sformatf("held rises %0d edges after lock (%0d)", HOLD, held_edge - lock_edge));
    // A reset clears the count: held falls with it and rises again HOLD edges after the next lock.
    rst_n = 1'b0;
    #10;
    check(out[20] == 1'b0 && out[17] == 1'b0, "reset clears lock and held");
    rst_n = 1'b1;
    repeat (10) @(negedge clk);
    check(out[20] == 1'b0, "held stays low until the next lock has lasted HOLD edges");
    $display("lock_hold_cosim_tb: %0d passed, %0d failed", passed, failed);
    if (failed != 0) $fatal(1, "lock_hold_cosim_tb failed");
    $finish;
  end

endmodule
