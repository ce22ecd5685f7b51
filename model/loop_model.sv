// Real-number loop model closed around the controller, with a host port and a die temperature input.
`timescale 1ns/1fs

module loop_model #(
  parameter logic [7:0] CTRL_RESET   = 8'h00,
  parameter logic [7:0] LOOP_RESET   = 8'h03,
  parameter logic [7:0] COARSE_RESET = 8'd16,
  parameter logic [7:0] FINE_RESET   = 8'd128,
  parameter logic [7:0] FRAC_RESET   = 8'd0
) (
  input  logic        rst_n,
  input  logic [2:0]  addr,
  input  logic [7:0]  wdata,
  input  logic        we,
  output logic [7:0]  rdata,
  input  real         temperature,    // C
  input  real         ref_scale,      // reference frequency over fref
  input  real         mod_amplitude,  // s, reference phase modulation
  input  real         mod_frequency,  // Hz
  input  real         ref_offset,     // s, reference phase step
  input  logic        fb_hold,        // divider held until fb_start
  input  real         fb_start,       // s, first feedback rising edge after fb_hold falls
  output logic        ref_clk,
  output logic        fb,
  output logic        early,
  output logic [4:0]  coarse,
  output logic [7:0]  fine,
  output logic        dith,
  output logic        ndiv31,
  output logic        pp_en,
  output logic        vco_en,
  output logic        locked,
  output logic        lol,
  output logic        calfail,
  output real         ref_time,       // s, exact time of the last reference edge
  output real         ref_shift,      // s, its displacement from the unmodulated grid
  output longint      ref_cycle,
  output real         error,          // s, fb minus reference at the detector
  output real         vh,             // V
  output real         frequency       // Hz, oscillator
);

  // PARAMETERS AT TEMPERATURE
  real fref, vcm, osc_a, osc_b, osc_c, kvp, kvp2;
  real pp_step_pos, pp_step_neg, pp_offset, pp_clip, pp_pole, bb_offset;

  loop_parameters parameters (
    .temperature, .fref, .vcm, .osc_a, .osc_b, .osc_c, .kvp, .kvp2,
    .pp_step_pos, .pp_step_neg, .pp_offset, .pp_clip, .pp_pole, .bb_offset
  );

  // REFERENCE
  real period;

  reference reference (
    .fref, .scale(ref_scale), .amplitude(mod_amplitude), .modulation(mod_frequency), .offset(ref_offset),
    .clk(ref_clk), .edge_time(ref_time), .shift(ref_shift), .period, .cycle(ref_cycle)
  );

  // OSCILLATOR AND DIVIDER
  real phase, phase_time;
  real rise_time, rise_phase, modulus, next_rise_time;
  logic running;

  oscillator oscillator (
    .enable(vco_en), .coarse, .fine, .dith, .vh, .vcm, .osc_a, .osc_b, .osc_c, .kvp, .kvp2,
    .phase, .phase_time, .frequency
  );

  divider divider (
    .ndiv31, .hold(fb_hold), .start_time(fb_start), .phase, .phase_time, .frequency,
    .fb, .running, .rise_time, .rise_phase, .modulus, .next_rise_time
  );

  // DETECTORS AND PROPORTIONAL PATH
  logic valid;
  real  step;

  bang_bang bang_bang (
    .clk(ref_clk), .edge_time(ref_time), .bb_offset, .running, .phase, .phase_time, .frequency,
    .rise_phase, .modulus, .early
  );

  phase_detector detector (
    .clk(ref_clk), .edge_time(ref_time), .running, .rise_time, .next_rise_time, .error, .valid
  );

  proportional_path propath (
    .enable(pp_en), .clk(ref_clk), .edge_time(ref_time), .period, .error, .valid, .vcm,
    .pp_step_pos, .pp_step_neg, .pp_offset, .pp_clip, .pp_pole, .vh, .step
  );

  // CONTROLLER
  controller #(
    .CTRL_RESET(CTRL_RESET), .LOOP_RESET(LOOP_RESET), .COARSE_RESET(COARSE_RESET),
    .FINE_RESET(FINE_RESET), .FRAC_RESET(FRAC_RESET)
  ) controller (
    .clk(ref_clk), .rst_n, .fb, .early, .addr, .wdata, .we, .rdata,
    .coarse, .fine, .dith, .ndiv31, .pp_en, .vco_en, .locked, .lol, .calfail
  );

endmodule
