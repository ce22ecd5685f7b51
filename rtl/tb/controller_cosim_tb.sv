// Self-checking testbench of the d_cosim wrapper's register writes after reset.
`timescale 1ns/1ps

module controller_cosim_tb;

  localparam int LATE_EDGE = 12;

  logic        clk = 1'b0;
  logic        rst_n = 1'b0;
  logic [19:0] out;

  int passed = 0;
  int failed = 0;

  controller_cosim #(
    .CTRL       (8'h15),
    .LOOP       (8'h03),
    .WRITE_CTRL (8'h35),
    .WRITE_LOOP (8'h48),
    .LATE_LOOP  (8'h7f),
    .LATE_EDGE  (LATE_EDGE)
  ) dut (
    .in  ({1'b0, 1'b0, rst_n, clk}),
    .out (out)
  );

  always #4 clk = ~clk;

  task automatic check(input bit ok, input string what);
    if (ok) passed++;
    else begin
      failed++;
      $display("FAIL %s at %0t: loop=%h ctrl=%h", what, $time, dut.u_controller.loop, dut.u_controller.ctrl);
    end
  endtask

  initial begin
    #10 rst_n = 1'b1;
    repeat (3) @(negedge clk);
    check(dut.u_controller.ctrl == 8'h35, "CTRL written at the first edge");
    check(dut.u_controller.loop == 8'h48, "LOOP written at the second edge");
    repeat (LATE_EDGE - 4) @(negedge clk);
    check(dut.u_controller.loop == 8'h48, "LOOP kept until the late edge");
    repeat (3) @(negedge clk);
    check(dut.u_controller.loop == 8'h7f, "LOOP written again at the late edge");
    repeat (20) @(negedge clk);
    check(dut.u_controller.loop == 8'h7f, "no write after the late edge");
    $display("controller_cosim_tb: %0d passed, %0d failed", passed, failed);
    if (failed != 0) $fatal(1, "controller_cosim_tb failed");
    $finish;
  end

endmodule
