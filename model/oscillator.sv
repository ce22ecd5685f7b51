// Phase-domain oscillator: frequency from the codes, the hold node and temperature, phase integrated exactly.
`timescale 1ns/1fs

module oscillator (
  input  logic       enable,
  input  logic [4:0] coarse,
  input  logic [7:0] fine,
  input  logic       dith,
  input  real        vh,          // V, hold node
  input  real        vcm,         // V
  input  real        osc_a,       // 1/Hz^2
  input  real        osc_b,       // 1/Hz^2 a coarse step
  input  real        osc_c,       // 1/Hz^2 a fine step
  input  real        kvp,         // Hz/V
  input  real        kvp2,        // Hz/V^2
  output real        phase,       // cycles at phase_time
  output real        phase_time,  // s
  output real        frequency    // Hz from phase_time on
);

  real f0;
  real dv;
  real inverse_square;

  initial begin
    phase      = 0.0;
    phase_time = 0.0;
    frequency  = 0.0;
  end

  // 1/f0^2 = a + b*coarse + c*(fine + dith); f = f0 + kvp*(vh - vcm) + kvp2*(vh - vcm)^2
  always @(enable or coarse or fine or dith or vh or vcm or osc_a or osc_b or osc_c or kvp or kvp2) begin
    phase      = phase + frequency * ($realtime * 1e-9 - phase_time);
    phase_time = $realtime * 1e-9;
    inverse_square = osc_a + osc_b * coarse + osc_c * (fine + dith);
    dv = vh - vcm;
    // Unknown codes (before the controller's reset) and parameters not yet read stop the oscillator.
    if (enable !== 1'b1 || (^{coarse, fine, dith}) === 1'bx || osc_a == 0.0) f0 = 0.0;
    else if (inverse_square <= 0.0)
      $fatal(1, "oscillator: 1/f0^2 = %g at coarse %0d fine %0d", inverse_square, coarse, fine);
    else f0 = 1.0 / $sqrt(inverse_square);
    frequency = (f0 > 0.0) ? f0 + kvp * dv + kvp2 * dv * dv : 0.0;
  end

endmodule
