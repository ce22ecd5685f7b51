// Lock and loss-of-lock detector on the tracking loop's bang-bang signs, feedback edges and fine code.
`timescale 1ns/1ps

module lock_detector #(
  parameter int TARGET = 1024  // feedback edges a count window in lock
) (
  input  logic        clk,
  input  logic        rst_n,
  input  logic        track,          // tracking, acquisition phase included: the lock windows
  input  logic        run,            // tracking after the acquisition phase: the frequency guards
  input  logic [1:0]  lock_win,       // window of 32 >> lock_win cycles
  input  logic        sign_early,
  input  logic        sign_valid,
  input  logic [7:0]  fine,
  input  logic [11:0] edges,          // running feedback edge count in the clk domain
  input  logic        count_done,
  input  logic [11:0] count,
  output logic        count_restart,  // first cycle of run: start a count window
  output logic        locked,
  output logic        lost            // one cycle a loss of lock
);

  localparam int WINDOWS   = 4;    // good windows in a row for lock
  localparam int COUNT_TOL = 2;    // feedback edges off target a window
  localparam int RAIL_MAX  = 255;  // cycles at a rail before the 256th

  logic        run_q;
  logic [4:0]  window_cycle;
  logic [4:0]  window_last;
  logic        window_end;
  logic [11:0] window_base;
  logic [11:0] window_edges;
  logic [11:0] window_length;
  logic        exact;
  logic        seen_early;
  logic        seen_late;
  logic        any_early;
  logic        any_late;
  logic        good;
  logic [1:0]  good_windows;
  logic        slip;
  logic [7:0]  rail_cycles;
  logic        at_rail;
  logic        rail_lost;
  logic [11:0] count_error;
  logic        count_lost;

  // WINDOW SIGNS
  assign window_last = 5'((6'd32 >> lock_win) - 6'd1);
  assign window_end  = (window_cycle >= window_last);
  assign any_early   = seen_early || (sign_valid && sign_early);
  assign any_late    = seen_late || (sign_valid && !sign_early);

  // WINDOW EDGES
  // The window's length is the cycles it ran, so a change of lock_win within it is no slip.
  assign window_edges  = edges - window_base;
  assign window_length = 12'(window_cycle) + 12'd1;
  assign exact         = (window_edges == window_length);

  // A slip is a window whose feedback edges differ from its cycles; a held sign is none.
  assign slip = window_end && !exact;
  assign good = any_early && any_late && exact;

  // RAILS
  assign at_rail   = (fine == 8'd0) || (fine == 8'd255);
  assign rail_lost = at_rail && (rail_cycles == 8'(RAIL_MAX));

  // FEEDBACK COUNT
  assign count_restart = run && !run_q;
  assign count_error   = (count >= 12'(TARGET)) ? count - 12'(TARGET) : 12'(TARGET) - count;
  assign count_lost    = count_done && run_q && !count_restart && (count_error > 12'(COUNT_TOL));

  // A slip is expected while the loop pulls in, so it is a loss only in lock. Lock is decided from
  // the windows from the start of tracking, so that it sets within about 100 cycles while the
  // acquisition phase's x64 steps still run; the count and rail guards judge the frequency only
  // once the acquisition phase has ended.
  assign lost = (track && locked && slip) || (run && (rail_lost || count_lost));

  // STATE
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      run_q        <= 1'b0;
      window_cycle <= 5'd0;
      window_base  <= 12'd0;
      seen_early   <= 1'b0;
      seen_late    <= 1'b0;
      good_windows <= 2'd0;
      locked       <= 1'b0;
      rail_cycles  <= 8'd0;
    end else begin
      run_q <= run;
      rail_cycles <= (!run || lost) ? 8'd0 : (at_rail ? rail_cycles + 8'd1 : 8'd0);
      if (!track || lost) begin
        window_cycle <= 5'd0;
        window_base  <= edges;
        seen_early   <= 1'b0;
        seen_late    <= 1'b0;
        good_windows <= 2'd0;
        locked       <= 1'b0;
      end else begin
        if (window_end) begin
          window_cycle <= 5'd0;
          window_base  <= edges;
          seen_early   <= 1'b0;
          seen_late    <= 1'b0;
          if (!good) good_windows <= 2'd0;
          else if (good_windows == 2'(WINDOWS - 1)) locked <= 1'b1;
          else good_windows <= good_windows + 2'd1;
        end else begin
          window_cycle <= window_cycle + 5'd1;
          seen_early   <= any_early;
          seen_late    <= any_late;
        end
      end
    end

endmodule
