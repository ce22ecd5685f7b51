// Self-checking bench of the controller closed around the loop model with typical parameters.
`timescale 1ns/1fs

module logic_bench;

  localparam logic [2:0] CTRL_ADDR   = 3'd0;
  localparam logic [2:0] LOOP_ADDR   = 3'd1;
  localparam logic [2:0] COARSE_ADDR = 3'd2;
  localparam logic [2:0] FINE_ADDR   = 3'd3;
  localparam logic [2:0] STATUS_ADDR = 3'd4;
  localparam logic [2:0] FRAC_ADDR   = 3'd7;

  localparam logic [2:0] BAND_SEARCH = 3'd3;
  localparam logic [2:0] TRACK       = 3'd5;
  localparam logic [2:0] FAIL        = 3'd6;

  localparam int  START_CYCLES = 60000;   // cold start to lock: bias, oscillator, two searches, acquisition
  localparam int  PULL_CYCLES  = 6000;    // tracking from any phase to lock
  localparam int  HOLD_CYCLES  = 2048;    // two count windows in lock
  localparam int  PHASES       = 8;
  localparam real ERROR_LIMIT  = 20e-12;  // s, largest phase error in lock
  localparam real OFFSET_LIMIT = 1e-3;    // frequency off N*fref in lock, as a share
  localparam real BEYOND       = 0.2;     // reference beyond the bands, as a share

  logic        rst_n;
  logic [2:0]  addr = STATUS_ADDR;
  logic [7:0]  wdata = 8'd0;
  logic        we = 1'b0;
  logic [7:0]  rdata;
  real         temperature = 27.0;
  real         ref_scale = 1.0;
  real         mod_amplitude = 0.0;
  real         mod_frequency = 0.0;
  real         ref_offset = 0.0;
  logic        fb_hold = 1'b0;
  real         fb_start = 0.0;
  logic        ref_clk, fb, early, dith, ndiv31, pp_en, vco_en, locked, lol, calfail;
  logic [4:0]  coarse;
  logic [7:0]  fine;
  real         ref_time, ref_shift, error, vh, frequency;
  longint      ref_cycle;

  loop_model model (.*);

  int          failures = 0;
  int          cases = 0;
  logic [4:0]  found_coarse;
  logic [7:0]  found_fine;

  // REPORT
  task automatic verdict(input string name, input bit ok, input string why);
    cases++;
    if (ok) $display("case %s: pass", name);
    else begin
      failures++;
      $display("case %s: FAIL (%s)", name, why);
    end
  endtask

  // HOST PORT
  task automatic write(input logic [2:0] where, input logic [7:0] value);
    @(negedge ref_clk);
    addr  = where;
    wdata = value;
    we    = 1'b1;
    @(negedge ref_clk);
    we    = 1'b0;
    addr  = STATUS_ADDR;
  endtask

  function automatic logic [7:0] ctrl_word(input int ratio, input bit manual, input bit warm);
    return {3'b000, warm, 1'b0, manual, ratio == 31, 1'b1};
  endfunction

  function automatic logic [2:0] state();
    return rdata[6:4];
  endfunction

  task automatic restart();
    @(negedge ref_clk);
    rst_n     = 1'b0;
    ref_scale = 1.0;
    fb_hold   = 1'b0;
    fb_start  = 0.0;
    addr      = STATUS_ADDR;
    repeat (3) @(negedge ref_clk);
    rst_n = 1'b1;
    repeat (2) @(negedge ref_clk);
  endtask

  task automatic wait_locked(input int limit, output bit ok);
    ok = 1'b0;
    repeat (limit) begin
      @(negedge ref_clk);
      if (locked === 1'b1) begin
        ok = 1'b1;
        return;
      end
    end
  endtask

  task automatic wait_state(input logic [2:0] wanted, input int limit, output bit ok);
    ok = 1'b0;
    repeat (limit) begin
      @(negedge ref_clk);
      if (state() == wanted) begin
        ok = 1'b1;
        return;
      end
    end
  endtask

  // Over count cycles in lock: the largest |error|, the mean frequency against N*fref, lol seen.
  task automatic hold(input int ratio, input int count, output real worst, output real offset, output bit lost);
    real total;
    worst = 0.0;
    total = 0.0;
    lost  = 1'b0;
    repeat (count) begin
      @(negedge ref_clk);
      worst = (error < 0 ? -error : error) > worst ? (error < 0 ? -error : error) : worst;
      total = total + frequency;
      lost  = lost | (lol === 1'b1);
    end
    offset = total / count / (ratio * model.fref * ref_scale) - 1.0;
  endtask

  function automatic string figures(input real worst, input real offset);
    return $sformatf("largest error %.1f ps, frequency off by %.2e", worst * 1e12, offset);
  endfunction

  // CASES
  task automatic cold_start(input int ratio);
    bit  ok, lost;
    real worst, offset;
    string name;
    name = $sformatf("cold_start_%0d", ratio);
    restart();
    write(CTRL_ADDR, ctrl_word(ratio, 0, 0));
    wait_locked(START_CYCLES, ok);
    if (!ok) begin
      verdict(name, 0, $sformatf("no lock in %0d cycles, state %0d, coarse %0d, fine %0d", START_CYCLES, state(), coarse, fine));
      return;
    end
    hold(ratio, HOLD_CYCLES, worst, offset, lost);
    if (ratio == 32) begin
      found_coarse = coarse;
      found_fine   = fine;
    end
    verdict(name, !lost && calfail !== 1'b1 && state() == TRACK && worst < ERROR_LIMIT && (offset < 0 ? -offset : offset) < OFFSET_LIMIT,
            $sformatf("lol %b, calfail %b, state %0d, %s", lost, calfail, state(), figures(worst, offset)));
  endtask

  // Tracking from the codes of the cold start, the divider's first edge placed at a share of the cycle.
  task automatic track_from_phase(input int index);
    bit  ok, lost;
    real worst, offset, planted;
    string name;
    planted = (index + 0.5) / PHASES - 0.5;
    name = $sformatf("track_phase_%0d", index);
    restart();
    fb_hold = 1'b1;
    write(COARSE_ADDR, {3'b000, found_coarse});
    write(FINE_ADDR, found_fine);
    write(FRAC_ADDR, 8'd128);
    write(CTRL_ADDR, ctrl_word(32, 1, 1));
    @(posedge pp_en);
    @(posedge ref_clk);
    fb_start = ref_time + model.period * (1.0 + planted);
    fb_hold  = 1'b0;
    wait_locked(PULL_CYCLES, ok);
    if (!ok) begin
      verdict(name, 0, $sformatf("started %.2f ns off, no lock in %0d cycles, error %.1f ps", planted * 8, PULL_CYCLES, error * 1e12));
      return;
    end
    hold(32, HOLD_CYCLES, worst, offset, lost);
    verdict(name, !lost && worst < ERROR_LIMIT,
            $sformatf("started %.2f ns off, lol %b, %s", planted * 8, lost, figures(worst, offset)));
  endtask

  task automatic calibration_failure(input bit above);
    bit  ok;
    real target;
    string name;
    name = above ? "calfail_above" : "calfail_below";
    restart();
    target = above ? (1.0 + BEYOND) / $sqrt(model.osc_a + 31 * model.osc_b + 256 * model.osc_c)
                 : (1.0 - BEYOND) / $sqrt(model.osc_a);
    ref_scale = target / (32 * model.fref);
    write(CTRL_ADDR, ctrl_word(32, 0, 0));
    wait_state(FAIL, START_CYCLES, ok);
    if (!ok || calfail !== 1'b1 || rdata[2] !== 1'b1) begin
      verdict(name, 0, $sformatf("state %0d, calfail %b", state(), calfail));
      return;
    end
    // FAIL holds until enable is cleared.
    repeat (2048) @(negedge ref_clk);
    ok = state() == FAIL && calfail === 1'b1 && pp_en === 1'b0;
    write(CTRL_ADDR, 8'h00);
    repeat (4) @(negedge ref_clk);
    verdict(name, ok && state() == 3'd0, $sformatf("FAIL held %b, state %0d after enable cleared", ok, state()));
  endtask

  task automatic ratio_change(input int from, input int to);
    bit  ok, left, lost;
    real worst, offset;
    string name;
    name = $sformatf("ratio_%0d_to_%0d", from, to);
    restart();
    write(CTRL_ADDR, ctrl_word(from, 0, 0));
    wait_locked(START_CYCLES, ok);
    if (!ok) begin
      verdict(name, 0, $sformatf("no lock at %0d", from));
      return;
    end
    write(CTRL_ADDR, ctrl_word(to, 0, 0));
    wait_state(BAND_SEARCH, 4, left);
    wait_locked(START_CYCLES, ok);
    if (!left || !ok) begin
      verdict(name, 0, $sformatf("left tracking %b, relocked %b, state %0d", left, ok, state()));
      return;
    end
    hold(to, HOLD_CYCLES, worst, offset, lost);
    verdict(name, ndiv31 === (to == 31) && state() == TRACK && worst < ERROR_LIMIT && (offset < 0 ? -offset : offset) < OFFSET_LIMIT,
            $sformatf("ndiv31 %b, state %0d, %s", ndiv31, state(), figures(worst, offset)));
  endtask

  // A 1 % reference step loses lock; the flag must survive reads with addr held at STATUS.
  task automatic loss_of_lock();
    bit  ok, raised, kept;
    string name;
    name = "lol_sticky";
    restart();
    write(CTRL_ADDR, ctrl_word(32, 0, 0));
    wait_locked(START_CYCLES, ok);
    if (!ok || rdata[1] !== 1'b0) begin
      verdict(name, 0, $sformatf("no clean lock first: locked %b, lol %b", ok, rdata[1]));
      return;
    end
    @(negedge ref_clk);
    ref_scale = 1.01;
    raised = 1'b0;
    repeat (4096) begin
      @(negedge ref_clk);
      raised = raised | (rdata[1] === 1'b1);
    end
    wait_locked(START_CYCLES, ok);
    kept = rdata[1] === 1'b1 && lol === 1'b1;
    repeat (1024) begin
      @(negedge ref_clk);
      kept = kept & (rdata[1] === 1'b1);
    end
    write(STATUS_ADDR, 8'h02);
    repeat (2) @(negedge ref_clk);
    verdict(name, raised && ok && kept && rdata[1] === 1'b0 && lol === 1'b0,
            $sformatf("raised %b, relocked %b, kept through reads %b, cleared %b", raised, ok, kept, !rdata[1]));
  endtask

  // The oscillator runs in the top band until the search starts; the search must still find the band.
  task automatic top_band_start();
    bit  ok, lost;
    real worst, offset;
    string name;
    name = "top_band_start";
    restart();
    write(COARSE_ADDR, 8'd31);
    write(CTRL_ADDR, ctrl_word(32, 0, 0));
    wait_locked(START_CYCLES, ok);
    if (!ok) begin
      verdict(name, 0, $sformatf("no lock, state %0d, coarse %0d", state(), coarse));
      return;
    end
    hold(32, HOLD_CYCLES, worst, offset, lost);
    verdict(name, !lost && coarse == found_coarse && worst < ERROR_LIMIT && (offset < 0 ? -offset : offset) < OFFSET_LIMIT,
            $sformatf("band %0d against %0d from the reset band, lol %b, %s", coarse, found_coarse, lost, figures(worst, offset)));
  endtask

  initial begin
    rst_n = 1'b0;
    found_coarse = 5'd16;
    found_fine   = 8'd128;
    cold_start(32);
    cold_start(31);
    for (int index = 0; index < PHASES; index++) track_from_phase(index);
    calibration_failure(1);
    calibration_failure(0);
    ratio_change(32, 31);
    ratio_change(31, 32);
    loss_of_lock();
    top_band_start();
    $display("cases = %0d", cases);
    $display("failures = %0d", failures);
    $finish;
  end

endmodule
