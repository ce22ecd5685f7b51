// Phase detector: fb minus reference, from the feedback rising edge nearest the reference edge.
`timescale 1ns/1fs

module phase_detector (
  input  logic clk,             // reference
  input  real  edge_time,       // s, exact time of the reference edge
  input  logic running,         // divider counting
  input  real  rise_time,       // s, exact time of the last fb rising edge
  input  real  next_rise_time,  // s, the next fb rising edge at the present frequency
  output real  error,           // s, positive when the feedback comes late
  output logic valid            // the divider has given an edge
);

  real previous_rise;
  real last_rise;

  function automatic real nearer(input real a, input real b);
    return ((a < 0.0 ? -a : a) <= (b < 0.0 ? -b : b)) ? a : b;
  endfunction

  initial begin
    error         = 0.0;
    valid         = 1'b0;
    previous_rise = -1.0;
    last_rise     = -1.0;
  end

  always @(posedge clk or rise_time or running) begin
    // EDGE HISTORY
    if (rise_time != last_rise) begin
      previous_rise = last_rise;
      last_rise     = rise_time;
    end

    // NEAREST EDGE
    valid = running && last_rise >= 0.0;
    if (!valid) error = 0.0;
    else begin
      error = nearer(last_rise - edge_time, next_rise_time - edge_time);
      if (previous_rise >= 0.0) error = nearer(error, previous_rise - edge_time);
    end
  end

endmodule
