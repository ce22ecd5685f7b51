// Sampled proportional path: a per-sign step a second of error, clipped, moved onto the hold node at phiT.
`timescale 1ns/1fs

module proportional_path (
  input  logic enable,        // pp_en
  input  logic clk,           // reference
  input  real  edge_time,     // s, exact time of the reference edge
  input  real  period,        // s
  input  real  error,         // s, from the detector
  input  logic valid,
  input  real  vcm,           // V
  input  real  pp_step_pos,   // V/s
  input  real  pp_step_neg,   // V/s
  input  real  pp_offset,     // V
  input  real  pp_clip,       // s
  input  real  pp_pole,
  output real  vh,            // V
  output real  step           // V, the last step put on the hold node
);

  real transfer_time;
  real clipped;

  initial begin
    vh   = 0.0;
    step = 0.0;
  end

  // With en low the path holds vh at vcm.
  always @(enable or vcm)
    if (!enable) vh = vcm;

  // TRANSFER AT phiT, 3/8 OF A CYCLE AFTER THE REFERENCE EDGE
  always @(posedge clk) begin
    transfer_time = edge_time + 0.375 * period;
    #((transfer_time - $realtime * 1e-9) * 1e9);
    if (!enable) begin
      step = 0.0;
      vh   = vcm;
    end else begin
      clipped = error > pp_clip ? pp_clip : (error < -pp_clip ? -pp_clip : error);
      step = valid ? (error > 0.0 ? pp_step_pos : pp_step_neg) * clipped + pp_offset : 0.0;
      vh   = vh + (1.0 - pp_pole) * (vcm - vh) + step;
    end
  end

endmodule
