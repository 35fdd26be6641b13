// Checks the copstart model blocks against values worked out by hand.
`timescale 1ns/1ps

module tb_copstart_model;
  import copstart_math::*;

  parameter CURVE_FILE = "tests/cases/model_curve.txt";
  parameter ZERO_FILE = "tests/cases/model_zero.txt";

  localparam real SERIES = 1e-12;       // Bessel series and thermal voltage
  localparam real ARITHMETIC = 1e-9;    // closed-form blocks
  localparam real SETTLED = 1e-6;       // integrated output node

  integer passed = 0;
  integer failed = 0;

  // CHECKS
  task automatic check(input string name, input real got, input real want, input real tolerance);
    real error;
    error = got - want;
    if (error < 0.0)
      error = -error;
    if (want != 0.0)
      error = error / (want < 0.0 ? -want : want);
    if (error <= tolerance)
      passed++;
    else
      failed++;
    $display("%s %s: got %.15g, want %.15g, error %.1e", error <= tolerance ? "PASS" : "FAIL",
             name, got, want, error);
  endtask

  task automatic check_bit(input string name, input logic got, input logic want);
    if (got === want)
      passed++;
    else
      failed++;
    $display("%s %s: got %b, want %b", got === want ? "PASS" : "FAIL", name, got, want);
  endtask

  // OSCILLATOR
  real gm, gmd, c_gate, va_core;
  real lossless_f, lossless_gm, lossless_va;
  real lossy_f, lossy_gm, lossy_va;
  logic lossless_oscillating, lossy_oscillating;

  esro #(.L1(9e-6), .L2(18e-6), .Q(1e12), .F_TANK(20e6)) lossless (
    .gm(gm), .gmd(gmd), .c_gate(c_gate), .va_core(va_core), .f_osc(lossless_f),
    .gm_required(lossless_gm), .oscillating(lossless_oscillating), .va(lossless_va)
  );

  esro #(.L1(9e-6), .L2(18e-6), .Q(8.0), .F_TANK(20e6)) lossy (
    .gm(gm), .gmd(gmd), .c_gate(c_gate), .va_core(va_core), .f_osc(lossy_f),
    .gm_required(lossy_gm), .oscillating(lossy_oscillating), .va(lossy_va)
  );

  // PUMP
  real pump_vin, pump_vout, pump_va, pump_f;
  real ideal_i, ideal_p, loss_i, loss_p;

  dickson #(
    .N(5), .ISAT(1e-8), .N_IDEAL(1.0), .TEMP_C(27.0), .C_PUMP(1e30), .DIVIDE(0.8)
  ) pump_ideal (
    .vin(pump_vin), .vout(pump_vout), .va(pump_va), .f(pump_f), .i_out(ideal_i), .p_in(ideal_p)
  );

  dickson #(
    .N(5), .ISAT(1e-8), .N_IDEAL(1.0), .TEMP_C(27.0), .C_PUMP(0.5e-12), .DIVIDE(0.8)
  ) pump_loss (
    .vin(pump_vin), .vout(pump_vout), .va(pump_va), .f(pump_f), .i_out(loss_i), .p_in(loss_p)
  );

  // CURVES
  real curve_v, clamp_i, loads_i;

  clamp #(.FILE(CURVE_FILE)) shunt (.v(curve_v), .i(clamp_i));

  loads #(.FILE(CURVE_FILE)) supply (.v(curve_v), .i(loads_i));

  // TOP
  real vin, i_load;
  real vout, f_osc, gm_required, va, i_pump, i_clamp, i_loads, p_in;
  logic oscillating;

  assign vin = 0.2;
  assign i_load = 1e-6;

  copstart_model #(
    .GM(2e-4), .GMD(2e-5), .C_GATE(2.2e-12), .VA_CORE(0.374),
    .N(9), .ISAT(2.9e-11), .N_IDEAL(1.09), .TEMP_C(27.0), .C_PUMP(1.85e-12), .DIVIDE(0.88),
    .CLAMP_FILE(ZERO_FILE), .LOADS_FILE(ZERO_FILE), .C_OUT(5e-12), .STEP(1e-9)
  ) model (
    .vin(vin), .i_load(i_load), .vout(vout), .f_osc(f_osc), .gm_required(gm_required),
    .oscillating(oscillating), .va(va), .i_pump(i_pump), .i_clamp(i_clamp),
    .i_loads(i_loads), .p_in(p_in)
  );

  initial begin
    // MATH
    // Reference values from mpmath.besseli at 40 digits.
    check("I0(0)", bessel_i0(0.0), 1.0, SERIES);
    check("I0(1)", bessel_i0(1.0), 1.2660658777520082, SERIES);
    check("I0(10)", bessel_i0(10.0), 2815.716628466254, SERIES);
    check("I0(40)", bessel_i0(40.0), 1.4894774793419900e16, SERIES);
    check("I1(0)", bessel_i1(0.0), 0.0, SERIES);
    check("I1(1)", bessel_i1(1.0), 0.5651591039924851, SERIES);
    check("I1(40)", bessel_i1(40.0), 1.4707396163259353e16, SERIES);
    // 1.380649e-23 * 300.15 / 1.602176634e-19
    check("kT/q at 27 C", thermal_voltage(27.0), 0.025864925786328753, SERIES);

    // OSCILLATOR
    // L1 9 uH, L2 18 uH, 2.2 pF, gmd 20 uS, worked in Python from (2.18) to
    // (2.20) with GP1 = 1/(Q 2 pi 20 MHz L1) and RS2 = 2 pi 20 MHz L2 / Q.
    gmd = 2e-5;
    c_gate = 2.2e-12;
    va_core = 0.374;
    gm = 1e-3;
    #1;
    // 1 / (2 pi sqrt(27 uH x 2.2 pF)), (2.19)
    check("esro f, lossless", lossless_f, 20650325.859187968, ARITHMETIC);
    // gmd / (1 + L2/L1)
    check("esro gm required, lossless", lossless_gm, 6.6666666666666675e-06, ARITHMETIC);
    // (2.18) with Q = 8
    check("esro f, Q 8", lossy_f, 20524469.599097583, ARITHMETIC);
    // (2.20) with Q = 8
    check("esro gm required, Q 8", lossy_gm, 1.1368055907269825e-04, ARITHMETIC);

    gm = 1.001 * lossy_gm;
    #1;
    check_bit("esro starts 0.1 % above the required gm", lossy_oscillating, 1'b1);
    check("esro amplitude when running", lossy_va, 0.374, ARITHMETIC);
    gm = 0.999 * lossy_gm;
    #1;
    check_bit("esro stays off 0.1 % below the required gm", lossy_oscillating, 1'b0);
    check("esro amplitude when off", lossy_va, 0.0, ARITHMETIC);

    // PUMP
    // N 5, vin 0.15 V, V_A = 0.8 x 0.25 V, n phi_t = kT/q at 27 C, ISAT 10 nA,
    // 25 MHz. vout from (4.25) in Python with mpmath.besseli, less
    // 4 I_L 0.8 / (25 MHz x 0.5 pF) for the lossy pump, and p_in from (4.26).
    pump_vin = 0.15;
    pump_va = 0.25;
    pump_f = 25e6;

    // I_L / ISAT = 10
    pump_vout = 1.1634458778866292;
    #1;
    check("pump I_L, no charge loss", ideal_i, 1e-7, ARITHMETIC);
    check("pump p_in, no charge loss", ideal_p, 1.8370583768099072e-7, ARITHMETIC);
    pump_vout = 1.1378458778866292;
    #1;
    check("pump I_L, 0.5 pF", loss_i, 1e-7, ARITHMETIC);
    check("pump p_in, 0.5 pF", loss_p, 1.8370583768099072e-7, ARITHMETIC);

    // I_L / ISAT = -0.5, vout above the open-circuit output
    pump_vout = 1.5631937961791512;
    #1;
    check("pump reverse I_L, no charge loss", ideal_i, -5e-9, ARITHMETIC);
    check("pump reverse p_in, no charge loss", ideal_p, 6.9184471673177612e-9, ARITHMETIC);
    pump_vout = 1.5644737961791512;
    #1;
    check("pump reverse I_L, 0.5 pF", loss_i, -5e-9, ARITHMETIC);

    // No swing: ISAT (exp((0.15 - 0.05) / (5 n phi_t)) - 1) and I_L vin
    pump_va = 0.0;
    pump_vout = 0.05;
    #1;
    check("pump I_L without swing", loss_i, 1.166792400344391e-08, ARITHMETIC);
    check("pump p_in without swing", loss_p, 1.7501886005165864e-09, ARITHMETIC);

    // CURVES
    // Table 0 (floored to 1e-18), 1e-12, 1e-9, 4e-8 and 2e-6 A at 0, 0.5,
    // 1.0, 1.2 and 1.4 V. Log points are geometric means or powers of the
    // segment ratio, linear points arithmetic means.
    curve_v = -0.3;
    #1;
    check("clamp below the table", clamp_i, 1e-18, ARITHMETIC);
    check("loads below the table", loads_i, 0.0, ARITHMETIC);
    curve_v = 0.25;
    #1;
    check("clamp from the floor", clamp_i, 1.0000000000000013e-15, ARITHMETIC);
    curve_v = 1.1;
    #1;
    // sqrt(1e-9 x 4e-8)
    check("clamp between points", clamp_i, 6.324555320336759e-09, ARITHMETIC);
    check("loads between points", loads_i, 2.05e-08, ARITHMETIC);
    curve_v = 1.3;
    #1;
    check("loads between the last points", loads_i, 1.02e-06, ARITHMETIC);
    curve_v = 1.5;
    #1;
    // 2e-6 x sqrt(50)
    check("clamp above the table", clamp_i, 1.4142135623730951e-05, ARITHMETIC);
    check("loads above the table", loads_i, 2e-6, ARITHMETIC);

    // TOP
    // Sample values, clamp at its 1e-18 A floor and no loads. vout is
    // (4.25) at I_L = 1 uA + 1e-18 A and f from (2.18), less
    // 8 I_L 0.88 / (f 1.85 pF), and p_in is (4.26), both in Python.
    #(50us);
    check("top f_osc", f_osc, 20524469.599097583, ARITHMETIC);
    check_bit("top oscillating", oscillating, 1'b1);
    check("top i_pump", i_pump, 1e-6, SETTLED);
    check("top settled vout", vout, 2.0178185446076441, SETTLED);
    check("top p_in", p_in, 5.3374323525518702e-6, SETTLED);

    $display("model testbench: %0d passed, %0d failed", passed, failed);
    if (failed > 0)
      $fatal(1, "model testbench failed");
    $finish(0);
  end

endmodule
