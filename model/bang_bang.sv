// Bang-bang flop: the level of fb at the reference rising edge, shifted by the flop's threshold offset.
`timescale 1ns/1fs

module bang_bang (
  input  logic clk,            // reference
  input  real  edge_time,      // s, exact time of the reference edge
  input  real  bb_offset,      // s
  input  logic running,        // divider counting
  input  real  phase,          // oscillator cycles at phase_time
  input  real  phase_time,     // s
  input  real  frequency,      // Hz
  input  real  rise_phase,     // oscillator cycles at the last fb rising edge
  input  real  modulus,        // N
  output logic early           // 1: fb already high, the feedback leads
);

  real since_rise;  // oscillator cycles from the last fb rising edge to the sampling instant

  initial early = 1'b0;

  // The level is read from the phase line, not from the fb net, so that an fb edge inside the
  // same femtosecond as the reference edge is still taken on the right side.
  always @(posedge clk)
    if (!running) early <= 1'b0;
    else begin
      since_rise = phase + frequency * (edge_time + bb_offset - phase_time) - rise_phase;
      since_rise = since_rise - modulus * $floor(since_rise / modulus);
      early <= since_rise < 0.5 * modulus;
    end

endmodule
