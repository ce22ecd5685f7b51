// Self-checking testbench of the controller with a behavioural feedback clock.
`timescale 1ns/1ps

module controller_tb;

  localparam logic [2:0] CTRL       = 3'd0;
  localparam logic [2:0] LOOP       = 3'd1;
  localparam logic [2:0] COARSE_SET = 3'd2;
  localparam logic [2:0] FINE_SET   = 3'd3;
  localparam logic [2:0] STATUS     = 3'd4;
  localparam logic [2:0] COARSE     = 3'd5;
  localparam logic [2:0] FINE       = 3'd6;
  localparam logic [2:0] FRAC_SET   = 3'd7;

  localparam logic [2:0] RESET       = 3'd0;
  localparam logic [2:0] BIAS_WAIT   = 3'd1;
  localparam logic [2:0] VCO_START   = 3'd2;
  localparam logic [2:0] BAND_SEARCH = 3'd3;
  localparam logic [2:0] FINE_SEARCH = 3'd4;
  localparam logic [2:0] TRACK       = 3'd5;
  localparam logic [2:0] FAIL        = 3'd6;

  // CTRL bits
  localparam logic [7:0] ENABLE = 8'h01;
  localparam logic [7:0] NDIV31 = 8'h02;
  localparam logic [7:0] MANUAL = 8'h04;
  localparam logic [7:0] PP_OFF = 8'h08;
  localparam logic [7:0] WARM   = 8'h10;
  localparam logic [7:0] WIN4   = 8'h60;  // lock_win 3: windows of 4 cycles

  localparam real PERIOD = 8.0;

  logic       clk = 1'b0;
  logic       rst_n;
  logic       fb = 1'b0;
  logic       early = 1'b0;
  logic [2:0] addr = 3'd0;
  logic [7:0] wdata = 8'd0;
  logic       we = 1'b0;
  logic [7:0] rdata;
  logic [4:0] coarse;
  logic [7:0] fine;
  logic       dith;
  logic       ndiv31;
  logic       pp_en;
  logic       vco_en;
  logic       locked;
  logic       lol;
  logic       calfail;

  // second controller: manual, warm and enabled from reset
  logic [7:0] quick_rdata;
  logic [4:0] quick_coarse;
  logic [7:0] quick_fine;
  logic       quick_dith;
  logic       quick_ndiv31;
  logic       quick_pp_en;
  logic       quick_vco_en;
  logic       quick_locked;
  logic       quick_lol;
  logic       quick_calfail;

  int passed = 0;
  int failed = 0;

  controller dut (.*);

  controller #(
    .CTRL_RESET   (8'h15),
    .COARSE_RESET (8'd5),
    .FINE_RESET   (8'd100),
    .FRAC_RESET   (8'h80)
  ) quick (
    .clk     (clk),
    .rst_n   (rst_n),
    .fb      (fb),
    .early   (early),
    .addr    (3'd4),
    .wdata   (8'd0),
    .we      (1'b0),
    .rdata   (quick_rdata),
    .coarse  (quick_coarse),
    .fine    (quick_fine),
    .dith    (quick_dith),
    .ndiv31  (quick_ndiv31),
    .pp_en   (quick_pp_en),
    .vco_en  (quick_vco_en),
    .locked  (quick_locked),
    .lol     (quick_lol),
    .calfail (quick_calfail)
  );

  always #(PERIOD / 2) clk = ~clk;  // 125 MHz reference

  // FEEDBACK CLOCK
  // Fixed period, stopped, or an oscillator over the codes divided by 31 or 32:
  // f = 4 GHz (1 + 0.012 (coarse - 19.4) + 0.0004 (fine + dith - 128) + shift).
  // A period can also leave out its rising edge or add a short pulse in its low half, and the
  // rising edges can move by fb_shift plus fb_wobble for three edges and minus it for three.
  localparam int FIXED = 0;
  localparam int CODES = 1;
  localparam int DEAD  = 2;

  int  fb_mode = FIXED;
  real fb_period = PERIOD;
  real shift = 0.0;
  int  skip_edges = 0;
  int  extra_edges = 0;
  real fb_shift = 0.0;
  real fb_wobble = 0.0;
  real half;
  real offset_now = 0.0;
  real offset_next;
  int  wobble_index = 0;

  function automatic real oscillator_period();
    real frequency;
    frequency = 4.0 * (1.0 + 0.012 * (real'(coarse) - 19.4)
                     + 0.0004 * (real'(fine) + real'(dith) - 128.0) + shift);
    return (ndiv31 ? 31.0 : 32.0) / frequency;
  endfunction

  initial begin
    #3.1;
    forever begin
      if (fb_mode == DEAD) #(PERIOD);
      else begin
        half = (fb_mode == CODES ? oscillator_period() : fb_period) / 2;
        if (skip_edges > 0) begin
          skip_edges--;
          #(2 * half);
        end else begin
          fb = 1'b1;
          #(half);
          fb = 1'b0;
          half = (fb_mode == CODES ? oscillator_period() : fb_period) / 2;
          if (extra_edges > 0) begin
            extra_edges--;
            #(half / 4) fb = 1'b1;
            #(half / 4) fb = 1'b0;
            #(half / 2);
          end else begin
            offset_next  = fb_shift + (wobble_index < 3 ? fb_wobble : -fb_wobble);
            wobble_index = (wobble_index + 1) % 6;
            #(half + offset_next - offset_now);
            offset_now = offset_next;
          end
        end
      end
    end
  end

  // GRAY CROSSING
  // Every fb edge must change exactly one bit of the word that leaves the fb domain.
  logic [11:0] gray_last = 12'd0;
  logic [11:0] gray_change;
  int          gray_errors = 0;

  always @(dut.u_feedback_counter.gray_fb) begin
    gray_change = dut.u_feedback_counter.gray_fb ^ gray_last;
    if ((gray_change == 12'd0 || (gray_change & (gray_change - 12'd1)) != 12'd0) && rst_n === 1'b1)
      gray_errors++;
    gray_last = dut.u_feedback_counter.gray_fb;
  end

  // EARLY SIGN
  // The sign changes 1.5 ns after a rising edge, like the flop's clock-to-q. In PHASE it is the
  // level of fb at the edge, as the bang-bang flop reads it.
  localparam int HOLD_LATE  = 0;
  localparam int HOLD_EARLY = 1;
  localparam int ALTERNATE  = 2;
  localparam int PHASE      = 3;

  int   early_mode = HOLD_LATE;
  logic fb_at_edge;

  always @(posedge clk) begin
    fb_at_edge = fb;
    #1.5;
    case (early_mode)
      HOLD_LATE:  early = 1'b0;
      HOLD_EARLY: early = 1'b1;
      PHASE:      early = fb_at_edge;
      default:    early = ~early;
    endcase
  end

  // CHECKS AND STEPS
  task automatic check(input bit ok, input string what);
    if (ok) passed++;
    else begin
      failed++;
      $display("FAIL %s at %0t: state=%0d coarse=%0d fine=%0d locked=%b lol=%b calfail=%b",
               what, $time, dut.state, coarse, fine, locked, lol, calfail);
    end
  endtask

  task automatic cycles(input int count);
    repeat (count) @(posedge clk);
    #1;
  endtask

  task automatic write_reg(input logic [2:0] where, input logic [7:0] value);
    addr  = where;
    wdata = value;
    we    = 1'b1;
    @(posedge clk) #1;
    we    = 1'b0;
  endtask

  task automatic read_reg(input logic [2:0] where, output logic [7:0] value);
    addr = where;
    #0.5 value = rdata;
  endtask

  function automatic logic [2:0] state_now();
    return dut.state;
  endfunction

  task automatic wait_state(input logic [2:0] wanted, input int limit, output int taken);
    taken = 0;
    while (state_now() != wanted && taken < limit) begin
      cycles(1);
      taken++;
    end
  endtask

  task automatic reset_all();
    fb_mode     = FIXED;
    fb_period   = PERIOD;
    shift       = 0.0;
    skip_edges  = 0;
    extra_edges = 0;
    fb_shift    = 0.0;
    fb_wobble   = 0.0;
    early_mode = HOLD_LATE;
    we         = 1'b0;
    addr       = 3'd0;
    @(negedge clk);
    rst_n = 1'b0;
    #20 rst_n = 1'b1;
    cycles(1);
  endtask

  // Manual tracking from the register port: short acquisition, 4-cycle lock windows unless told.
  task automatic manual_track(input logic [7:0] fine_value, input logic [7:0] frac_value,
                              input logic [7:0] window = WIN4);
    int taken;
    write_reg(FINE_SET, fine_value);
    write_reg(FRAC_SET, frac_value);
    write_reg(COARSE_SET, 8'd9);
    write_reg(LOOP, 8'hc3);  // acq 3: 4 cycles, ki 3
    write_reg(CTRL, ENABLE | MANUAL | WARM | window);
    wait_state(TRACK, 10, taken);
  endtask

  logic [7:0] value;
  logic [7:0] expected_count;
  int         taken;
  int         before_cycles;
  logic [20:0] acc_before;
  int         counts_seen;
  int         count_misses;
  real        expected;
  int         locked_cycles;
  int         windows_both;
  int         windows_all;
  real        periods[4] = '{7.1, 8.014, 9.7, 6.3};

  initial begin
    $timeformat(-9, 1, " ns", 10);
    rst_n = 1'b0;
    #1;

    // RESET VALUES
    check(coarse == 5'd16 && fine == 8'd128 && dith == 1'b0, "codes in reset");
    check({pp_en, vco_en, ndiv31, locked, lol, calfail} == 6'd0, "flags in reset");
    check(quick_fine == 8'd100 && quick_coarse == 5'd5, "manual codes from reset");
    check(quick_vco_en && !quick_pp_en, "quick controller in reset");
    #20 rst_n = 1'b1;

    // MANUAL WARM START FROM RESET VALUES
    @(posedge clk) #1;
    check(quick.state == RESET, "first edge after reset only arms");
    @(posedge clk) #1;
    check(quick.state == TRACK && quick_pp_en, "tracking at the second edge");
    check(quick_rdata[6:4] == TRACK, "tracking read in STATUS");
    check(quick_fine == 8'd100 && quick_coarse == 5'd5, "manual codes in tracking");

    // REGISTER READS AND WRITES
    read_reg(CTRL, value);       check(value == 8'h00, "CTRL reset");
    read_reg(LOOP, value);       check(value == 8'h03, "LOOP reset");
    read_reg(COARSE_SET, value); check(value == 8'd16, "COARSE_SET reset");
    read_reg(FINE_SET, value);   check(value == 8'd128, "FINE_SET reset");
    read_reg(STATUS, value);     check(value == 8'h00, "STATUS reset");
    read_reg(COARSE, value);     check(value == 8'd16, "COARSE reset");
    read_reg(FINE, value);       check(value == 8'd128, "FINE reset");
    read_reg(FRAC_SET, value);   check(value == 8'd0, "FRAC_SET reset");
    #0.5;

    write_reg(CTRL, 8'hfa);       read_reg(CTRL, value);       check(value == 8'h7a, "CTRL write, bit 7 reads 0");
    write_reg(LOOP, 8'h5c);       read_reg(LOOP, value);       check(value == 8'h5c, "LOOP write");
    write_reg(COARSE_SET, 8'hf3); read_reg(COARSE_SET, value); check(value == 8'h13, "COARSE_SET write");
    write_reg(FINE_SET, 8'h3e);   read_reg(FINE_SET, value);   check(value == 8'h3e, "FINE_SET write");
    write_reg(FRAC_SET, 8'ha5);   read_reg(FRAC_SET, value);   check(value == 8'ha5, "FRAC_SET write");
    write_reg(STATUS, 8'hff);     read_reg(STATUS, value);     check(value == 8'h00, "STATUS read only");
    write_reg(COARSE, 8'h0f);     read_reg(COARSE, value);     check(value == 8'd19, "COARSE follows COARSE_SET");
    write_reg(FINE, 8'h0f);       read_reg(FINE, value);       check(value == 8'd128, "FINE holds code 128 in automatic mode");
    check(ndiv31 && !vco_en && state_now() == RESET, "ndiv31 out, held in RESET while disabled");
    #0.5;

    // MANUAL START THROUGH BIAS_WAIT AND VCO_START
    reset_all();
    write_reg(COARSE_SET, 8'd7);
    write_reg(FINE_SET, 8'd200);
    write_reg(FRAC_SET, 8'h40);
    write_reg(CTRL, ENABLE | MANUAL);
    check(vco_en, "vco_en with enable");
    cycles(1);
    check(state_now() == BIAS_WAIT, "BIAS_WAIT after enable");
    wait_state(VCO_START, 100, taken);
    check(taken == 64, "BIAS_WAIT lasts 64 cycles");
    wait_state(TRACK, 400, taken);
    check(taken == 256, "VCO_START lasts 256 cycles");
    check(pp_en && coarse == 5'd7 && fine == 8'd200, "manual codes and pp_en in TRACK");
    check(dut.u_integral_path.acc_q == {8'd200, 8'h40, 5'd0}, "accumulator holds FINE_SET and FRAC_SET");
    write_reg(CTRL, ENABLE | MANUAL | PP_OFF);
    check(!pp_en && state_now() == TRACK, "pp_off holds the proportional path off");
    write_reg(CTRL, ENABLE | MANUAL | NDIV31);
    cycles(3);
    check(state_now() == TRACK && pp_en, "manual ignores a ratio change");
    write_reg(COARSE_SET, 8'd11);
    write_reg(FINE_SET, 8'd60);
    cycles(1);
    check(coarse == 5'd11 && fine == 8'd60, "manual writes reach the codes in TRACK");
    write_reg(CTRL, 8'h00);
    cycles(1);
    check(state_now() == RESET && !vco_en && !pp_en, "enable low returns to RESET");

    // INTEGRATION, LOCK AND STICKY LOSS OF LOCK
    reset_all();
    fb_period = PERIOD;
    early_mode = HOLD_EARLY;
    manual_track(8'd100, 8'd0);
    check(state_now() == TRACK, "manual warm start reaches TRACK");
    cycles(300);
    check(fine < 8'd100 && !locked, "early lowers the fine code, no lock on one sign");
    early_mode = ALTERNATE;
    cycles(40);
    check(locked, "lock after four windows of both signs");
    read_reg(STATUS, value);
    check(value[0] && value[6:4] == TRACK, "STATUS shows lock");
    early_mode = HOLD_LATE;
    cycles(400);
    check(locked && !lol, "a held sign with an exact count is no slip");
    early_mode = ALTERNATE;
    skip_edges = 1;
    cycles(12);
    check(!locked && lol, "a window with a missing feedback edge is a slip");
    check(state_now() == TRACK, "manual stays in TRACK after a loss of lock");
    addr = STATUS;
    cycles(2000);
    check(lol && rdata[1], "lol survives addr held at STATUS");
    write_reg(STATUS, 8'hfd);
    check(lol, "writing 0 leaves lol");
    write_reg(STATUS, 8'h02);
    check(!lol, "writing 1 clears lol");
    early_mode = ALTERNATE;
    cycles(40);
    check(locked, "lock again after the slip");
    extra_edges = 1;
    cycles(12);
    check(!locked && lol, "a window with an extra feedback edge is a slip");
    write_reg(STATUS, 8'h02);
    cycles(40);
    check(locked && !lol, "lock again after the extra edge");

    // A LONG RUN OF ONE SIGN IN TRACKING
    // ki 3: x1 is 3 LSB a cycle; from the 512th equal sign on, x8 is 24 LSB a cycle until a reversal.
    reset_all();
    early_mode = HOLD_EARLY;
    manual_track(8'd128, 8'd0);
    cycles(10);
    acc_before = dut.u_integral_path.acc_q;
    cycles(16);
    check(acc_before - dut.u_integral_path.acc_q == 21'd48, $sformatf("x1 early in a short run (%0d)", acc_before - dut.u_integral_path.acc_q));
    cycles(504);
    acc_before = dut.u_integral_path.acc_q;
    cycles(16);
    check(acc_before - dut.u_integral_path.acc_q == 21'd384, $sformatf("x8 early in a long run (%0d)", acc_before - dut.u_integral_path.acc_q));
    early_mode = HOLD_LATE;
    cycles(4);
    acc_before = dut.u_integral_path.acc_q;
    cycles(16);
    check(dut.u_integral_path.acc_q - acc_before == 21'd48, $sformatf("x1 late after the reversal (%0d)", dut.u_integral_path.acc_q - acc_before));
    cycles(504);
    acc_before = dut.u_integral_path.acc_q;
    cycles(16);
    check(dut.u_integral_path.acc_q - acc_before == 21'd384, $sformatf("x8 late in a long run (%0d)", dut.u_integral_path.acc_q - acc_before));

    // FEEDBACK EDGES ON THE REFERENCE EDGES
    // As in lock, fb rises 2 ps after the rising clk edge three times and 2 ps before it three
    // times; the falling-edge sample counts every window exactly.
    reset_all();
    early_mode = ALTERNATE;
    manual_track(8'd128, 8'd0);
    fb_shift  = 0.9;
    fb_wobble = 0.002;
    cycles(40);
    check(locked && !lol, "lock with fb edges on the reference edges");
    cycles(2200);
    check(locked && !lol, "fb edges on the reference edges are no slip");

    // LOCK DURING THE ACQUISITION PHASE
    // With the product's 256-cycle acquisition phase and 16-cycle windows, both signs in every
    // window set lock after four windows, while the x64 steps still run; the count guard starts
    // only at the phase's end, so no count window has closed.
    reset_all();
    early_mode = ALTERNATE;
    write_reg(FINE_SET, 8'd128);
    write_reg(FRAC_SET, 8'd0);
    write_reg(COARSE_SET, 8'd9);
    write_reg(LOOP, 8'h03);  // acq 0: 256 cycles, ki 3
    write_reg(CTRL, ENABLE | MANUAL | WARM | 8'h20);  // lock_win 1: windows of 16 cycles
    wait_state(TRACK, 10, taken);
    cycles(70);
    check(locked && !lol && dut.acq, "lock after four 16-cycle windows, inside the acquisition phase");
    cycles(200);
    check(locked && !lol && !dut.acq && !dut.acq_end, "lock held through the x8 quarter into x1 tracking");

    // A CYCLE SLIP IN LOCK
    // fb 0.17 % slow: the edge crosses the falling-edge sample about 350 cycles in.
    reset_all();
    early_mode = ALTERNATE;
    fb_period = 8.014;
    manual_track(8'd128, 8'd0);
    cycles(40);
    check(locked && !lol, "lock with a slow drift");
    cycles(700);
    check(lol, "a cycle slip in lock is a loss of lock before any count");

    // A BEAT SETS NO LOCK
    // fb 2.5 % slow beats once in 41 cycles, so every 32-cycle window holds both signs and a slip
    // in most windows.
    reset_all();
    early_mode = PHASE;
    fb_period = 8.2;
    manual_track(8'd128, 8'd0, 8'h00);
    locked_cycles = 0;
    windows_both = 0;
    windows_all = 0;
    repeat (3000) begin
      @(posedge clk);
      if (dut.u_lock_detector.track && dut.u_lock_detector.window_end) begin
        windows_all++;
        if (dut.u_lock_detector.any_early && dut.u_lock_detector.any_late) windows_both++;
      end
      #1;
      if (locked) locked_cycles++;
    end
    check(windows_all >= 80 && windows_both >= windows_all - 2, "a beat gives both signs in every window");
    check(locked_cycles == 0, "a beat sets no lock");

    // LOSS OF LOCK AT A RAIL
    reset_all();
    early_mode = HOLD_LATE;
    manual_track(8'd255, 8'd200);
    cycles(250);
    check(!lol && fine == 8'd255, "fine at the top rail, not yet lost");
    cycles(30);
    check(lol, "256 cycles at the top rail are a loss of lock");

    // LOSS OF LOCK BY COUNT
    // Out of lock only the count judges the frequency; a held sign keeps lock from setting.
    reset_all();
    early_mode = HOLD_LATE;
    fb_period = 8.014;  // 1022.2 edges a window, even ps for the half period
    manual_track(8'd128, 8'd0);
    cycles(2200);
    check(!lol && !locked, "a count two off is no loss of lock");
    fb_period = 8.024;  // 1020.9
    cycles(2200);
    check(lol && !locked, "a count three off is a loss of lock");

    // AUTOMATIC SEARCH
    reset_all();
    fb_mode = CODES;
    early_mode = ALTERNATE;
    write_reg(CTRL, ENABLE | WARM);
    wait_state(BAND_SEARCH, 3, taken);
    check(state_now() == BAND_SEARCH && fine == 8'd128 && !pp_en, "band search at fine 128");
    wait_state(FINE_SEARCH, 12000, taken);
    check(coarse == 5'd19, "band search keeps the nearest band");
    wait_state(TRACK, 14000, taken);
    check(state_now() == TRACK && fine >= 8'd138 && fine <= 8'd142, "fine search near code 140");
    check(pp_en && !calfail, "TRACK after the searches");

    // RATIO CHANGE
    write_reg(CTRL, ENABLE | WARM | NDIV31);
    cycles(1);
    check(state_now() == BAND_SEARCH && ndiv31, "ratio change returns to BAND_SEARCH");
    wait_state(FINE_SEARCH, 12000, taken);
    check(coarse == 5'd17, "band for the ratio of 31");
    write_reg(CTRL, ENABLE | WARM);
    cycles(1);
    check(state_now() == BAND_SEARCH, "ratio change in FINE_SEARCH returns to BAND_SEARCH");
    wait_state(TRACK, 26000, taken);
    check(coarse == 5'd19 && state_now() == TRACK, "search again at the ratio of 32");

    // LOSS OF LOCK IN AUTOMATIC MODE
    shift = 0.012;
    wait_state(BAND_SEARCH, 3000, taken);
    check(state_now() == BAND_SEARCH && lol, "loss of lock returns to BAND_SEARCH");
    wait_state(TRACK, 26000, taken);
    check(coarse == 5'd18 && state_now() == TRACK, "search after the frequency moved");

    // CALIBRATION FAILURE
    reset_all();
    fb_period = 10.0;
    write_reg(CTRL, ENABLE | WARM);
    wait_state(FAIL, 26000, taken);
    check(state_now() == FAIL && calfail && coarse == 5'd31 && fine == 8'd255, "too slow: FAIL at the top");
    cycles(2000);
    check(state_now() == FAIL && !pp_en, "FAIL holds");
    write_reg(CTRL, 8'h00);
    cycles(1);
    check(state_now() == RESET && calfail, "calfail kept in RESET");
    fb_period = 6.0;
    write_reg(CTRL, ENABLE | WARM);
    cycles(1);
    check(!calfail, "calfail cleared at the start");
    wait_state(FAIL, 26000, taken);
    check(state_now() == FAIL && calfail && coarse == 5'd0 && fine == 8'd0, "too fast: FAIL at the bottom");

    reset_all();
    fb_mode = DEAD;
    write_reg(CTRL, ENABLE | WARM);
    wait_state(FAIL, 26000, taken);
    check(state_now() == FAIL && coarse == 5'd31 && fine == 8'd255, "dead oscillator: FAIL at the top");

    // GRAY CROSSING COUNT
    // The counter runs free in RESET; each window must hold the edges of 1024 cycles to one count.
    reset_all();
    foreach (periods[index]) begin
      fb_period = periods[index];
      expected = 1024.0 * PERIOD / periods[index];
      @(posedge dut.u_feedback_counter.done);  // window under way at the change
      counts_seen = 0;
      count_misses = 0;
      repeat (4) begin
        @(posedge dut.u_feedback_counter.done) #0.1;
        counts_seen++;
        if ((real'(dut.u_feedback_counter.count) - expected) >= 1.0
            || (expected - real'(dut.u_feedback_counter.count)) >= 1.0)
          count_misses++;
      end
      check(counts_seen == 4 && count_misses == 0, $sformatf("count at a period of %.3f ns", periods[index]));
    end
    check(gray_errors == 0, "one Gray bit changes per feedback edge");

    if (failed != 0) $fatal(0, "controller testbench failed");
    $finish(0);
  end

  final $display("%0d passed, %0d failed", passed, failed);

endmodule
