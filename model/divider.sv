// Ideal divider by 31 or 32: feedback edges from the oscillator's phase, high for half its period.
`timescale 1ns/1fs

module divider (
  input  logic ndiv31,
  input  logic hold,             // high: fb held low, counting stopped
  input  real  start_time,       // s, first rising edge after hold falls (0: at once)
  input  real  phase,            // cycles at phase_time
  input  real  phase_time,       // s
  input  real  frequency,        // Hz
  output logic fb,
  output logic running,
  output real  rise_time,        // s, exact time of the last rising edge
  output real  rise_phase,       // oscillator cycles at that edge
  output real  modulus,          // N of the present feedback period
  output real  next_rise_time    // s, the next rising edge at the present frequency
);

  real edge_phase;   // oscillator cycles at the next edge
  real edge_time;
  real wait_time;

  function automatic real now();
    return $realtime * 1e-9;
  endfunction

  function automatic real phase_at(input real t);
    return phase + frequency * (t - phase_time);
  endfunction

  initial begin
    fb             = 1'b0;
    running        = 1'b0;
    rise_time      = -1.0;
    rise_phase     = 0.0;
    modulus        = 32.0;
    next_rise_time = 1.0;
  end

  // EDGE TIMER
  // Every change of the phase line restarts the timer, so each edge falls where the phase reaches it.
  always begin : timer
    if (hold || !(frequency > 0.0)) begin
      if (hold) begin
        fb      = 1'b0;
        running = 1'b0;
      end
      @(hold or phase_time or frequency);
    end else if (!running) begin
      // The first rising edge comes at start_time, or half a period on when that has passed.
      if (start_time > now()) begin
        #((start_time - now()) * 1e9);
        modulus    = ndiv31 ? 31.0 : 32.0;
        rise_time  = start_time;
        rise_phase = phase_at(start_time);
        edge_phase = rise_phase + 0.5 * modulus;
        fb         = 1'b1;
      end else begin
        modulus    = ndiv31 ? 31.0 : 32.0;
        rise_phase = phase_at(now()) - 0.5 * modulus;
        edge_phase = rise_phase + modulus;
        fb         = 1'b0;
      end
      running = 1'b1;
    end else begin
      next_rise_time = phase_time + (rise_phase + modulus - phase) / frequency;
      edge_time = phase_time + (edge_phase - phase) / frequency;
      wait_time = edge_time - now();
      #((wait_time > 0.0 ? wait_time : 0.0) * 1e9);
      if (!fb) begin
        // A new ratio takes effect at a rising edge, as the counter loads it.
        modulus    = ndiv31 ? 31.0 : 32.0;
        rise_time  = edge_time;
        rise_phase = edge_phase;
        edge_phase = edge_phase + 0.5 * modulus;
        fb         = 1'b1;
      end else begin
        edge_phase = rise_phase + modulus;
        fb         = 1'b0;
      end
    end
  end

  always @(phase_time or frequency or hold or start_time) disable timer;

endmodule
