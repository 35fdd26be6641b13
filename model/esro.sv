// Enhanced swing ring oscillator: frequency, start-up condition and gate amplitude.
`timescale 1ns/1ps

module esro #(
  parameter real L1 = 9e-6,
  parameter real L2 = 18e-6,
  parameter real Q = 8.0,
  parameter real F_TANK = 20e6
) (
  input real gm,
  input real gmd,
  input real c_gate,
  input real va_core,
  output real f_osc,
  output real gm_required,
  output logic oscillating,
  output real va
);
  import copstart_math::*;

  // INDUCTOR LOSSES
  localparam real GP1 = 1.0 / (Q * 2.0 * PI * F_TANK * L1);
  localparam real RS2 = 2.0 * PI * F_TANK * L2 / Q;

  real omega;

  // FREQUENCY
  assign omega = 1.0 / $sqrt((L1 + L2 + L1 * RS2 * (gmd + GP1)) * c_gate);  // (2.18)
  assign f_osc = omega / (2.0 * PI);

  // START-UP
  // Four stages run at a phase of pi, so the tangent factor is one.
  assign gm_required = (gmd + GP1) * (1.0 - L2 * c_gate * omega * omega)
                       + RS2 * c_gate / L1;  // (2.20)
  assign oscillating = gm > gm_required;

  // The amplitude comes from the transistor core once the ring runs.
  assign va = oscillating ? va_core : 0.0;

endmodule
