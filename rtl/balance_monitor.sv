// Simulation monitor that ends a static-phase-error run once the integral path's mean code holds.
`timescale 1ns/1ps

module balance_monitor #(
  parameter int  START     = 24,    // first clock edge counted after reset
  parameter int  MIN_CYCLE = 8,     // shortest limit cycle, in reference cycles
  parameter int  TOLERANCE = 164    // largest change of the mean code between two limit cycles, in
                                    // accumulator LSB (0.02 code)
) (
  input  logic        clk,
  input  logic        rst_n,
  input  logic [20:0] acc,          // integral path accumulator: 8 integer and 13 fraction bits
  input  logic        early,        // retimed bang-bang sign
  output logic        boundary,     // toggles as each limit cycle closes
  output logic        settled       // the last two limit cycles' mean codes agree
);

  int     edges;
  longint count;
  longint sum;
  longint last_count;
  longint last_sum;
  longint change;
  logic   counting;
  logic   have_last;
  logic   early_q;
  logic   turn;

  // LIMIT CYCLES
  // A cycle runs from one late-to-early change of the sign to the next that comes MIN_CYCLE or more
  // reference cycles later, so that the sign's chatter near the threshold does not split it. The
  // first change after START opens the first cycle.
  assign turn = early && !early_q;

  always @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      edges      <= 0;
      count      <= 0;
      sum        <= 0;
      last_count <= 1;
      last_sum   <= 0;
      counting   <= 1'b0;
      have_last  <= 1'b0;
      early_q    <= 1'b0;
      boundary   <= 1'b0;
      settled    <= 1'b0;
    end else begin
      early_q <= early;
      if (edges < START) edges <= edges + 1;
      else if (!settled) begin
        if (turn && (!counting || count >= MIN_CYCLE)) begin
          if (counting) begin
            // mean - last mean, scaled by both counts
            change = sum * last_count - last_sum * count;
            if (have_last && change <= TOLERANCE * count * last_count && -change <= TOLERANCE * count * last_count)
              settled <= 1'b1;
            last_count <= count;
            last_sum   <= sum;
            have_last  <= 1'b1;
          end
          counting <= 1'b1;
          boundary <= !boundary;
          count    <= 1;
          sum      <= longint'(acc);
        end else if (counting) begin
          count <= count + 1;
          sum   <= sum + longint'(acc);
        end
      end
    end

endmodule
