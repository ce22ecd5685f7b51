// Reference clock with phase steps and sinusoidal phase modulation, high for half a period.
`timescale 1ns/1fs

module reference (
  input  real  fref,        // Hz, from the parameters
  input  real  scale,       // frequency multiplier (a reference away from the bands)
  input  real  amplitude,   // s, peak phase modulation
  input  real  modulation,  // Hz, modulation frequency
  input  real  offset,      // s, phase step added to every later edge
  output logic clk,
  output real  edge_time,   // s, exact time of the last rising edge
  output real  shift,       // s, that edge's displacement from the unmodulated grid
  output real  period,      // s
  output longint cycle      // rising edges so far
);

  real nominal;  // s, unmodulated time of the next rising edge
  real next_edge;

  function automatic real now();
    return $realtime * 1e-9;
  endfunction

  // Edge n lies at its grid time plus amplitude*sin(2 pi fm t) plus the phase step.
  function automatic real displacement(input real t);
    return amplitude * $sin(2.0 * 3.14159265358979323846 * modulation * t) + offset;
  endfunction

  initial begin
    clk       = 1'b0;
    cycle     = 0;
    edge_time = 0.0;
    shift     = 0.0;
    wait (fref > 0.0);
    period  = 1.0 / (fref * scale);
    nominal = period;
    forever begin
      next_edge = nominal + displacement(nominal);
      #((next_edge - now()) * 1e9);
      edge_time = next_edge;
      shift     = next_edge - nominal;
      cycle     = cycle + 1;
      clk       = 1'b1;
      #(period * 0.5e9);
      clk       = 1'b0;
      period  = 1.0 / (fref * scale);
      nominal = nominal + period;
    end
  end

endmodule
