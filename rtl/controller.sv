// Loop controller: start-up, band and fine search, tracking, lock detection and host registers.
`timescale 1ns/1ps

module controller #(
  parameter logic [7:0] CTRL_RESET   = 8'h00,
  parameter logic [7:0] LOOP_RESET   = 8'h03,
  parameter logic [7:0] COARSE_RESET = 8'd16,
  parameter logic [7:0] FINE_RESET   = 8'd128,
  parameter logic [7:0] FRAC_RESET   = 8'd0
) (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       fb,
  input  logic       early,
  input  logic [2:0] addr,
  input  logic [7:0] wdata,
  input  logic       we,
  output logic [7:0] rdata,
  output logic [4:0] coarse,
  output logic [7:0] fine,
  output logic       dith,
  output logic       ndiv31,
  output logic       pp_en,
  output logic       vco_en,
  output logic       locked,
  output logic       lol,
  output logic       calfail
);

  localparam int BIAS_CYCLES = 64;
  localparam int VCO_CYCLES  = 256;  // oscillator and divider start-up, 2 us
  localparam int SETTLE      = 32;   // cycles from a code change to the start of its count
  localparam int TARGET      = 1024;

  localparam logic [2:0] RESET       = 3'd0;
  localparam logic [2:0] BIAS_WAIT   = 3'd1;
  localparam logic [2:0] VCO_START   = 3'd2;
  localparam logic [2:0] BAND_SEARCH = 3'd3;
  localparam logic [2:0] FINE_SEARCH = 3'd4;
  localparam logic [2:0] TRACK       = 3'd5;
  localparam logic [2:0] FAIL        = 3'd6;

  localparam logic [20:0] MIDDLE_WORD = {8'd128, 13'd0};
  localparam logic [20:0] RESET_WORD  = CTRL_RESET[2] ? {FINE_RESET, FRAC_RESET, 5'd0} : MIDDLE_WORD;

  logic [6:0]  ctrl;
  logic [7:0]  loop;
  logic [4:0]  coarse_set;
  logic [7:0]  fine_set;
  logic [7:0]  frac_set;
  logic        fine_written;
  logic        enable;
  logic        manual;
  logic        pp_off;
  logic        warm;
  logic [1:0]  lock_win;
  logic [5:0]  ki;
  logic [1:0]  acq_select;

  logic [2:0]  state;
  logic [2:0]  next_state;
  logic [8:0]  state_cycles;
  logic        armed;
  logic        restart_band;
  logic        ratio_previous;
  logic        ratio_change;
  logic        band_start;
  logic        fine_start;
  logic        calfail_found;
  logic [8:0]  acq_cycles;
  logic        acq;
  logic        acq_end;
  logic        sign_last;
  logic [8:0]  same_sign;     // cycles since the used sign last changed, held at 511
  logic        long_run;      // tracking with 512 or more equal signs in a row: KI x8

  logic        count_restart;
  logic        count_done;
  logic [11:0] count;
  logic [11:0] edges;
  logic [4:0]  band_code;
  logic        band_measure;
  logic        band_done;
  logic [11:0] band_count;
  logic [7:0]  fine_code;
  logic        fine_measure;
  logic        fine_done;
  logic [11:0] fine_count;

  logic        integrate;
  logic        load;
  logic [20:0] preset;
  logic [20:0] manual_word;
  logic [20:0] acc_q;
  logic        sign_early;
  logic        sign_valid;
  logic        track_restart;
  logic        lost;

  // REGISTERS
  controller_registers #(
    .CTRL_RESET   (CTRL_RESET),
    .LOOP_RESET   (LOOP_RESET),
    .COARSE_RESET (COARSE_RESET),
    .FINE_RESET   (FINE_RESET),
    .FRAC_RESET   (FRAC_RESET)
  ) u_registers (
    .clk          (clk),
    .rst_n        (rst_n),
    .addr         (addr),
    .wdata        (wdata),
    .we           (we),
    .rdata        (rdata),
    .locked       (locked),
    .lol_set      (lost),
    .calfail      (calfail),
    .state        (state),
    .coarse       (coarse),
    .fine         (fine),
    .ctrl         (ctrl),
    .loop         (loop),
    .coarse_set   (coarse_set),
    .fine_set     (fine_set),
    .frac_set     (frac_set),
    .fine_written (fine_written),
    .lol          (lol)
  );

  assign enable     = ctrl[0];
  assign ndiv31     = ctrl[1];
  assign manual     = ctrl[2];
  assign pp_off     = ctrl[3];
  assign warm       = ctrl[4];
  assign lock_win   = ctrl[6:5];
  assign ki         = loop[5:0];
  assign acq_select = loop[7:6];
  assign vco_en     = enable;

  // SEQUENCER
  // The first edge after reset only arms the sequencer, because rst_n rises at any time against clk.
  assign ratio_change  = (ndiv31 != ratio_previous);
  assign calfail_found = fine_done
                      && (((coarse == 5'd31) && (fine_code == 8'd255) && (fine_count < 12'(TARGET)))
                       || ((coarse == 5'd0) && (fine_code == 8'd0) && (fine_count > 12'(TARGET))));

  always_comb begin
    next_state   = state;
    restart_band = 1'b0;
    if (!enable) next_state = RESET;
    else
      case (state)
        RESET:
          if (armed) next_state = !warm ? BIAS_WAIT : (manual ? TRACK : BAND_SEARCH);
        BIAS_WAIT:
          if (state_cycles == 9'(BIAS_CYCLES - 1)) next_state = VCO_START;
        VCO_START:
          if (state_cycles == 9'(VCO_CYCLES - 1)) next_state = manual ? TRACK : BAND_SEARCH;
        BAND_SEARCH:
          if (manual)            next_state = TRACK;
          else if (ratio_change) restart_band = 1'b1;
          else if (band_done)    next_state = FINE_SEARCH;
        FINE_SEARCH:
          if (manual)            next_state = TRACK;
          else if (ratio_change) next_state = BAND_SEARCH;
          else if (fine_done)    next_state = calfail_found ? FAIL : TRACK;
        TRACK:
          if (!manual && (ratio_change || lost)) next_state = BAND_SEARCH;
        FAIL: ;
        default: next_state = RESET;
      endcase
  end

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      state          <= RESET;
      state_cycles   <= 9'd0;
      armed          <= 1'b0;
      ratio_previous <= CTRL_RESET[1];
      band_start     <= 1'b0;
      fine_start     <= 1'b0;
      calfail        <= 1'b0;
    end else begin
      state          <= next_state;
      armed          <= 1'b1;
      ratio_previous <= ndiv31;
      band_start     <= (next_state == BAND_SEARCH) && ((state != BAND_SEARCH) || restart_band);
      fine_start     <= (next_state == FINE_SEARCH) && (state != FINE_SEARCH);
      if ((next_state != state) || restart_band) state_cycles <= 9'd0;
      else if (state_cycles != 9'h1ff)           state_cycles <= state_cycles + 9'd1;
      if ((state == RESET) && (next_state != RESET)) calfail <= 1'b0;
      else if (next_state == FAIL)                   calfail <= 1'b1;
    end

  // FEEDBACK COUNT
  feedback_counter #(
    .SETTLE (SETTLE)
  ) u_feedback_counter (
    .clk     (clk),
    .rst_n   (rst_n),
    .fb      (fb),
    .restart (count_restart),
    .done    (count_done),
    .count   (count),
    .edges   (edges)
  );

  assign count_restart = band_measure || fine_measure || track_restart;

  // SEARCHES
  code_search #(
    .WIDTH  (5),
    .TARGET (TARGET)
  ) u_band_search (
    .clk        (clk),
    .rst_n      (rst_n),
    .active     (state == BAND_SEARCH),
    .start      (band_start),
    .count_done (count_done),
    .count      (count),
    .code       (band_code),
    .measure    (band_measure),
    .done       (band_done),
    .best_count (band_count)
  );

  code_search #(
    .WIDTH  (8),
    .TARGET (TARGET)
  ) u_fine_search (
    .clk        (clk),
    .rst_n      (rst_n),
    .active     (state == FINE_SEARCH),
    .start      (fine_start),
    .count_done (count_done),
    .count      (count),
    .code       (fine_code),
    .measure    (fine_measure),
    .done       (fine_done),
    .best_count (fine_count)
  );

  // COARSE BAND
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) coarse <= COARSE_RESET[4:0];
    else
      case (state)
        RESET, BIAS_WAIT, VCO_START: coarse <= coarse_set;
        BAND_SEARCH:                 coarse <= manual ? coarse_set : band_code;
        FINE_SEARCH, TRACK:          if (manual) coarse <= coarse_set;
        default: ;
      endcase

  // INTEGRAL PATH
  // Before tracking the accumulator holds the code under search or the manual code. A write of
  // FINE_SET or FRAC_SET in manual tracking reloads it.
  assign manual_word = {fine_set, frac_set, 5'd0};
  assign acq_cycles  = 9'd256 >> {acq_select, 1'b0};
  // x64 for the first three quarters of the acquisition phase, x8 for its last quarter.
  assign acq         = (state == TRACK) && (state_cycles < (acq_cycles - (acq_cycles >> 2)));
  assign acq_end     = (state == TRACK) && !acq && (state_cycles < acq_cycles);
  // After acquisition, a run of 512 equal signs means a frequency offset that the proportional path
  // holds as a static phase error (a start phase near half a cycle off leaves up to 4 codes): x1
  // would take thousands of cycles of one sign to walk it off, so the step is x8 until the sign
  // reverses. In lock the lock windows need both signs every 16 or 32 cycles; a 10 ps phase
  // modulation down to 0.2 MHz gives runs well short of 512 (a 128-cycle threshold raised its
  // peaking from 0.65 to 1.9 dB in the model), so the transfer stays that of the x1 loop.
  assign long_run    = (state == TRACK) && !acq && !acq_end && (same_sign == 9'h1ff);

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      sign_last <= 1'b0;
      same_sign <= 9'd0;
    end else if (state != TRACK) begin
      same_sign <= 9'd0;
    end else if (sign_valid) begin
      sign_last <= sign_early;
      if (sign_early != sign_last)  same_sign <= 9'd0;
      else if (same_sign != 9'h1ff) same_sign <= same_sign + 9'd1;
    end
  assign integrate   = (state == TRACK);

  always_comb begin
    load   = 1'b1;
    preset = manual ? manual_word : MIDDLE_WORD;
    case (state)
      FINE_SEARCH: if (!manual) preset = {fine_code, 13'd0};
      TRACK:       load = manual && fine_written;
      FAIL:        load = 1'b0;
      default: ;
    endcase
  end

  integral_path #(
    .RESET_ACC (RESET_WORD)
  ) u_integral_path (
    .clk        (clk),
    .rst_n      (rst_n),
    .early      (early),
    .run        (integrate),
    .acq        (acq),
    .ki_x8      (acq_end || long_run),
    .ki         (ki),
    .load       (load),
    .preset     (preset),
    .fine_int   (fine),
    .dith       (dith),
    .acc_q      (acc_q),
    .sign_early (sign_early),
    .sign_valid (sign_valid)
  );

  // LOCK DETECTOR
  lock_detector #(
    .TARGET (TARGET)
  ) u_lock_detector (
    .clk           (clk),
    .rst_n         (rst_n),
    .track         (state == TRACK),
    .run           ((state == TRACK) && !acq && !acq_end),
    .lock_win      (lock_win),
    .sign_early    (sign_early),
    .sign_valid    (sign_valid),
    .fine          (fine),
    .edges         (edges),
    .count_done    (count_done),
    .count         (count),
    .count_restart (track_restart),
    .locked        (locked),
    .lost          (lost)
  );

  assign pp_en = (state == TRACK) && !pp_off;

endmodule
