// Real-number model of copstart: oscillator, pump, clamp and loads on the output node.
`timescale 1ns/1ps

module copstart_model #(
  // Oscillator
  parameter real L1 = 9e-6,
  parameter real L2 = 18e-6,
  parameter real Q = 8.0,
  parameter real F_TANK = 20e6,
  parameter real GM = 2e-4,
  parameter real GMD = 2e-5,
  parameter real C_GATE = 2.2e-12,
  parameter real VA_CORE = 0.374,

  // Pump
  parameter integer N = 9,
  parameter real ISAT = 2.9e-11,
  parameter real N_IDEAL = 1.09,
  parameter real TEMP_C = 27.0,
  parameter real C_PUMP = 1.85e-12,
  parameter real DIVIDE = 0.88,

  // Output node
  parameter CLAMP_FILE = "clamp.txt",
  parameter LOADS_FILE = "loads.txt",
  parameter real C_OUT = 5e-12,
  parameter real STEP = 1e-9
) (
  input real vin,
  input real i_load,
  output real vout,
  output real f_osc,
  output real gm_required,
  output logic oscillating,
  output real va,
  output real i_pump,
  output real i_clamp,
  output real i_loads,
  output real p_in
);

  real gm, gmd, c_gate, va_core;

  assign gm = GM;
  assign gmd = GMD;
  assign c_gate = C_GATE;
  assign va_core = VA_CORE;

  // BLOCKS
  esro #(
    .L1(L1), .L2(L2), .Q(Q), .F_TANK(F_TANK)
  ) oscillator (
    .gm(gm), .gmd(gmd), .c_gate(c_gate), .va_core(va_core),
    .f_osc(f_osc), .gm_required(gm_required), .oscillating(oscillating), .va(va)
  );

  dickson #(
    .N(N), .ISAT(ISAT), .N_IDEAL(N_IDEAL), .TEMP_C(TEMP_C), .C_PUMP(C_PUMP), .DIVIDE(DIVIDE)
  ) pump (
    .vin(vin), .vout(vout), .va(va), .f(f_osc), .i_out(i_pump), .p_in(p_in)
  );

  clamp #(.FILE(CLAMP_FILE)) shunt (.v(vout), .i(i_clamp));

  loads #(.FILE(LOADS_FILE)) supply (.v(vout), .i(i_loads));

  // OUTPUT NODE
  // Explicit Euler is stable here because the smallest incremental resistance
  // on vout times C_OUT stays above 10 ns, well above STEP.
  initial vout = 0.0;

  always #(STEP * 1s)
    vout = vout + STEP * (i_pump - i_load - i_clamp - i_loads) / C_OUT;

endmodule
