// Self-checking testbench of the integral path and its sigma-delta.
`timescale 1ns/1ps

module integral_path_tb;

  localparam logic [20:0] RESET_ACC = 21'h0a_5a5a;
  localparam int          ACC_MAX   = 2**21 - 1;

  logic        clk = 1'b0;
  logic        rst_n;
  logic        early;
  logic        run;
  logic        acq;
  logic        ki_x8;
  logic [5:0]  ki;
  logic        load;
  logic [20:0] preset;
  logic [7:0]  fine_int;
  logic        dith;
  logic [20:0] acc_q;
  logic        sign_early;
  logic        sign_valid;

  int passed = 0;
  int failed = 0;

  integral_path #(.RESET_ACC(RESET_ACC)) dut (.*);

  always #4 clk = ~clk;  // 125 MHz reference

  // CHECKS AND STEPS
  task automatic check(input bit ok, input string what);
    if (ok) passed++;
    else begin
      failed++;
      $display("FAIL %s at %0t: acc_q=%0d fine_int=%0d dith=%b", what, $time, acc_q, fine_int, dith);
    end
  endtask

  // Icarus 13 gave a false unknown from $isunknown here; an xor reduction is x for any x or z bit.
  function automatic bit outputs_known();
    return (^{fine_int, dith, acc_q}) !== 1'bx;
  endfunction

  task automatic cycles(input int count);
    repeat (count) @(posedge clk);
    #1;
  endtask

  task automatic load_acc(input logic [20:0] value);
    @(posedge clk) #1;
    preset = value;
    load   = 1'b1;
    @(posedge clk) #1;
    load   = 1'b0;
  endtask

  // Three cycles flush the capture pipeline before a slope is read.
  task automatic slope(input logic early_level, input logic acq_level, input logic [5:0] ki_value,
                       input int count, output int delta);
    int start;
    early = early_level;
    acq   = acq_level;
    ki    = ki_value;
    load_acc(21'h10_0000);
    cycles(3);
    start = acc_q;
    cycles(count);
    delta = int'(acc_q) - start;
  endtask

  task automatic dither_average(input logic [12:0] fraction, input logic [7:0] code);
    int ones;
    run = 1'b0;
    load_acc({code, fraction});
    cycles(2);
    ones = 0;
    repeat (8192) begin
      @(posedge clk) #1;
      ones += dith;
      if (fine_int != code) failed++;
    end
    check(ones == fraction, $sformatf("dith average %0d/8192 for fraction %0d", ones, fraction));
    run = 1'b1;
  endtask

  int delta_early;
  int delta_late;
  int delta_x1;
  int delta_x64;
  int delta_x8;
  int acc_start;
  int acc_one;
  int acc_two;

  // STIMULUS
  initial begin
    $timeformat(-9, 1, " ns", 12);
    rst_n  = 1'b0;
    early  = 1'b0;
    run    = 1'b1;
    acq    = 1'b0;
    ki_x8 = 1'b0;
    ki     = 6'd1;
    load   = 1'b0;
    preset = 21'd0;

    // reset
    #1;
    check(outputs_known(), "outputs known in reset");
    check(acc_q == RESET_ACC && dith == 1'b0, "reset value");
    cycles(3);
    check(acc_q == RESET_ACC, "reset holds through clock edges");
    #2 rst_n = 1'b1;  // clock high, so one falling edge comes before the next rising edge
    @(posedge clk) #1;
    check(acc_q == RESET_ACC, "accumulator waits for the first captured sign");
    @(posedge clk) #1;
    check(acc_q == RESET_ACC + 1, "first captured sign summed");
    cycles(2);
    check(outputs_known(), "outputs known after reset");

    // load
    load_acc(21'h12_3456);
    check(acc_q == 21'h12_3456, "load");
    check(fine_int == 8'h91, "fine_int is the integer part");

    // sign in both directions
    slope(1'b1, 1'b0, 6'd5, 100, delta_early);
    check(delta_early == -500, $sformatf("early lowers the code (%0d)", delta_early));
    slope(1'b0, 1'b0, 6'd5, 100, delta_late);
    check(delta_late == 500, $sformatf("late raises the code (%0d)", delta_late));

    // KI scaling
    slope(1'b0, 1'b0, 6'd37, 50, delta_x1);
    slope(1'b0, 1'b1, 6'd37, 50, delta_x64);
    check(delta_x1 == 37 * 50, $sformatf("KI x1 step (%0d)", delta_x1));
    check(delta_x64 == 64 * delta_x1, $sformatf("KI x64 step (%0d)", delta_x64));
    ki_x8 = 1'b1;
    slope(1'b0, 1'b0, 6'd37, 50, delta_x8);
    check(delta_x8 == 8 * delta_x1, $sformatf("KI x8 step at the acquisition's end (%0d)", delta_x8));
    slope(1'b1, 1'b1, 6'd37, 50, delta_x64);
    check(delta_x64 == -64 * delta_x1, $sformatf("x64 rules over x8, early lowers (%0d)", delta_x64));
    ki_x8 = 1'b0;
    acq = 1'b0;

    // saturation at both ends
    early = 1'b1;
    acq   = 1'b1;
    ki    = 6'd63;
    load_acc(21'd5000);
    cycles(8);
    check(acc_q == 21'd0 && fine_int == 8'd0, "saturates at zero");
    cycles(4);
    check(acc_q == 21'd0, "holds at zero");
    early = 1'b0;
    load_acc(21'(ACC_MAX - 5000));
    cycles(8);
    check(acc_q == 21'(ACC_MAX) && fine_int == 8'd255, "saturates at full scale");
    cycles(4);
    check(acc_q == 21'(ACC_MAX), "holds at full scale");
    acq = 1'b0;
    ki  = 6'd1;

    // hold
    run = 1'b0;
    load_acc(21'h08_0000);
    repeat (20) begin
      early = ~early;
      cycles(1);
    end
    check(acc_q == 21'h08_0000, "run low holds the accumulator");
    run = 1'b1;

    // sigma-delta average over one full period
    dither_average(13'd1234, 8'd77);
    dither_average(13'd6977, 8'd200);

    // capture on the falling edge
    early = 1'b0;
    ki    = 6'd1;
    load_acc(21'h10_0000);
    cycles(4);
    @(posedge clk) #0.2;
    early  = 1'b1;  // just after a rising edge
    acc_start = acc_q;
    @(posedge clk) #1 acc_one = acc_q;
    @(posedge clk) #1 acc_two = acc_q;
    check(acc_one == acc_start + 1, "change after a rising edge unseen one cycle on");
    check(acc_two == acc_one - 1, "change after a rising edge seen 1.5 cycles after capture");

    cycles(4);
    @(negedge clk) #0.2;
    early = 1'b0;  // just after a falling edge
    @(posedge clk) #1 acc_start = acc_q;
    @(posedge clk) #1 acc_one = acc_q;
    @(posedge clk) #1 acc_two = acc_q;
    check(acc_one == acc_start - 1, "change after a falling edge misses that capture");
    check(acc_two == acc_one + 1, "change after a falling edge seen 1.5 cycles after the next");

    check(outputs_known(), "outputs known at the end");

    if (failed != 0) $fatal(0, "integral path testbench failed");
    $finish(0);
  end

  final $display("%0d passed, %0d failed", passed, failed);

endmodule
