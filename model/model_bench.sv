// Scenario bench of the loop model for the Python runners: transfer, step, ramp and calibration failure.
`timescale 1ns/1fs

module model_bench;

  localparam logic [2:0] CTRL_ADDR   = 3'd0;
  localparam logic [2:0] LOOP_ADDR   = 3'd1;
  localparam logic [2:0] COARSE_ADDR = 3'd2;
  localparam logic [2:0] FINE_ADDR   = 3'd3;
  localparam logic [2:0] STATUS_ADDR = 3'd4;
  localparam logic [2:0] FRAC_ADDR   = 3'd7;
  localparam int         BLOCK       = 64;  // cycles a ramp log line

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

  // SCENARIO SETTINGS
  string  scenario;
  string  log_path;
  int     log_file;
  int     ratio;
  int     ki = 3;
  int     acq = 0;
  int     preset_coarse = 16;
  int     preset_fine = 128;
  int     preset_frac = 0;
  int     settle = 4000;
  int     measure = 8192;
  int     cycles = 200;
  int     lock_timeout = 60000;
  int     tail = 2048;
  int     timeout = 40000;
  real    temp_start;
  real    temp_end;
  real    ramp_time = 2e-3;
  real    planted = 0.0;

  task automatic need_int(input string name, output int value);
    if (!$value$plusargs({name, "=%d"}, value)) $fatal(1, "model_bench: +%s=N is missing", name);
  endtask

  task automatic need_real(input string name, output real value);
    if (!$value$plusargs({name, "=%g"}, value)) $fatal(1, "model_bench: +%s=X is missing", name);
  endtask

  // HOST PORT
  // Each write takes one rising edge; addr returns to STATUS after it, as a host polling the state.
  task automatic write(input logic [2:0] where, input logic [7:0] value);
    @(negedge ref_clk);
    addr  = where;
    wdata = value;
    we    = 1'b1;
    @(negedge ref_clk);
    we    = 1'b0;
    addr  = STATUS_ADDR;
  endtask

  function automatic logic [7:0] ctrl_word(input bit manual_mode, input bit warm_mode);
    return {3'b000, warm_mode, 1'b0, manual_mode, ratio == 31, 1'b1};
  endfunction

  // Tracking from the preset codes. The divider starts one cycle after tracking begins, its first
  // edge planted off the reference edge; returns the number of that reference cycle.
  task automatic manual_start(input real offset, output longint first);
    fb_hold = 1'b1;
    write(COARSE_ADDR, preset_coarse[7:0]);
    write(FINE_ADDR, preset_fine[7:0]);
    write(FRAC_ADDR, preset_frac[7:0]);
    write(LOOP_ADDR, {acq[1:0], ki[5:0]});
    write(CTRL_ADDR, ctrl_word(1, 1));
    @(posedge pp_en);
    @(posedge ref_clk);
    fb_start = ref_time + model.period + offset;
    fb_hold  = 1'b0;
    first    = ref_cycle + 1;
    @(posedge ref_clk);
  endtask

  // LOG
  // A cycle line is written at the falling reference edge, when the cycle's detector error is final.
  task automatic cycle_line(input longint first);
    @(negedge ref_clk);
    $fdisplay(log_file, "cycle %0d %.9e %.6e %.6e %0d %0d %0d %.6f", ref_cycle - first, ref_time, ref_shift, error,
              coarse, fine, dith, vh);
  endtask

  logic [7:0] status_seen = 8'hff;

  always @(posedge ref_clk)
    if (log_file != 0 && addr == STATUS_ADDR && !we && rdata !== status_seen) begin
      $fdisplay(log_file, "status %0d %0d %0d %0d %0d", ref_cycle, rdata[6:4], rdata[0], rdata[1], rdata[2]);
      status_seen = rdata;
    end

  task automatic mark(input string what);
    $fdisplay(log_file, "mark %0d %s", ref_cycle, what);
  endtask

  task automatic finish();
    $fdisplay(log_file, "end %0d", ref_cycle);
    $fclose(log_file);
    $finish;
  endtask

  // SCENARIOS
  task automatic transfer();
    longint first;
    need_real("temp", temperature);
    need_real("amplitude", mod_amplitude);
    need_real("fm", mod_frequency);
    manual_start(0.0, first);
    repeat (settle) @(posedge ref_clk);
    mark("measure");
    repeat (measure) cycle_line(0);
    finish();
  endtask

  task automatic step();
    longint first;
    need_real("temp", temperature);
    need_real("error", planted);
    manual_start(planted, first);
    mark("step");
    repeat (cycles) cycle_line(first);
    finish();
  endtask

  task automatic ramp();
    real    started;
    real    share;
    int     low, high, count;
    need_real("temp_start", temp_start);
    need_real("temp_end", temp_end);
    temperature = temp_start;
    write(LOOP_ADDR, {acq[1:0], ki[5:0]});
    write(CTRL_ADDR, ctrl_word(0, 0));
    fork
      wait (locked === 1'b1);
      repeat (lock_timeout) @(posedge ref_clk);
    join_any
    disable fork;
    mark(locked ? "ramp" : "ramp_unlocked");
    started = $realtime * 1e-9;
    low = 255;
    high = 0;
    count = 0;
    forever begin
      @(posedge ref_clk);
      share = ($realtime * 1e-9 - started) / ramp_time;
      if (share >= 1.0 + tail * model.period / ramp_time) break;
      temperature = temp_start + (temp_end - temp_start) * (share < 1.0 ? share : 1.0);
      #1;
      low  = fine < low ? fine : low;
      high = fine > high ? fine : high;
      count++;
      if (count == BLOCK) begin
        $fdisplay(log_file, "block %0d %.3f %0d %0d %0d", ref_cycle, temperature, low, high, coarse);
        low = 255;
        high = 0;
        count = 0;
      end
    end
    mark("ramp_end");
    finish();
  endtask

  task automatic calibration_failure();
    need_real("temp", temperature);
    need_real("ref_scale", ref_scale);
    write(CTRL_ADDR, ctrl_word(0, 0));
    fork
      wait (calfail === 1'b1);
      repeat (timeout) @(posedge ref_clk);
    join_any
    disable fork;
    repeat (4) @(posedge ref_clk);
    finish();
  endtask

  initial begin
    if (!$value$plusargs("scenario=%s", scenario)) $fatal(1, "model_bench: +scenario=NAME is missing");
    if (!$value$plusargs("log=%s", log_path)) $fatal(1, "model_bench: +log=FILE is missing");
    need_int("ratio", ratio);
    if (ratio != 31 && ratio != 32) $fatal(1, "model_bench: +ratio must be 31 or 32");
    void'($value$plusargs("ki=%d", ki));
    void'($value$plusargs("acq=%d", acq));
    void'($value$plusargs("coarse=%d", preset_coarse));
    void'($value$plusargs("fine=%d", preset_fine));
    void'($value$plusargs("frac=%d", preset_frac));
    void'($value$plusargs("settle=%d", settle));
    void'($value$plusargs("measure=%d", measure));
    void'($value$plusargs("cycles=%d", cycles));
    void'($value$plusargs("lock_timeout=%d", lock_timeout));
    void'($value$plusargs("tail=%d", tail));
    void'($value$plusargs("timeout=%d", timeout));
    void'($value$plusargs("ramp_time=%g", ramp_time));
    log_file = $fopen(log_path, "w");
    if (log_file == 0) $fatal(1, "model_bench: cannot write %s", log_path);
    $fdisplay(log_file, "scenario %s ratio %0d", scenario, ratio);

    rst_n = 1'b0;
    #20 rst_n = 1'b1;
    if (scenario == "transfer")     transfer();
    else if (scenario == "step")    step();
    else if (scenario == "ramp")    ramp();
    else if (scenario == "calfail") calibration_failure();
    else $fatal(1, "model_bench: unknown scenario %s", scenario);
  end

endmodule
