// Runs the copstart model until its output settles and prints the operating point.
`timescale 1ns/1ps

module model_run;

  // Operating point
  parameter real VIN = 0.2;
  parameter real I_LOAD = 1e-6;

  // Oscillator
  parameter real L1 = 9e-6;
  parameter real L2 = 18e-6;
  parameter real Q = 8.0;
  parameter real F_TANK = 20e6;
  parameter real GM = 2e-4;
  parameter real GMD = 2e-5;
  parameter real C_GATE = 2.2e-12;
  parameter real VA_CORE = 0.374;

  // Pump
  parameter integer N = 9;
  parameter real ISAT = 2.9e-11;
  parameter real N_IDEAL = 1.09;
  parameter real TEMP_C = 27.0;
  parameter real C_PUMP = 1.85e-12;
  parameter real DIVIDE = 0.88;

  // Output node
  parameter CLAMP_FILE = "clamp.txt";
  parameter LOADS_FILE = "loads.txt";
  parameter real C_OUT = 5e-12;
  parameter real STEP = 1e-9;

  // Settling
  parameter real SETTLE_WINDOW = 10e-6;
  parameter real SETTLE_TOLERANCE = 1e-4;
  parameter real SETTLE_LIMIT = 200e-6;

  real vin, i_load;
  real vout, f_osc, gm_required, va, i_pump, i_clamp, i_loads, p_in;
  logic oscillating;

  assign vin = VIN;
  assign i_load = I_LOAD;

  copstart_model #(
    .L1(L1), .L2(L2), .Q(Q), .F_TANK(F_TANK),
    .GM(GM), .GMD(GMD), .C_GATE(C_GATE), .VA_CORE(VA_CORE),
    .N(N), .ISAT(ISAT), .N_IDEAL(N_IDEAL), .TEMP_C(TEMP_C), .C_PUMP(C_PUMP), .DIVIDE(DIVIDE),
    .CLAMP_FILE(CLAMP_FILE), .LOADS_FILE(LOADS_FILE), .C_OUT(C_OUT), .STEP(STEP)
  ) model (
    .vin(vin), .i_load(i_load), .vout(vout), .f_osc(f_osc), .gm_required(gm_required),
    .oscillating(oscillating), .va(va), .i_pump(i_pump), .i_clamp(i_clamp),
    .i_loads(i_loads), .p_in(p_in)
  );

  // SETTLING
  initial begin : settle
    real previous, elapsed;
    previous = vout;
    elapsed = 0.0;
    forever begin
      #(SETTLE_WINDOW * 1s);
      elapsed += SETTLE_WINDOW;
      if (vout - previous < SETTLE_TOLERANCE && previous - vout < SETTLE_TOLERANCE)
        break;
      if (elapsed >= SETTLE_LIMIT)
        $fatal(1, "vout still moving after %.0f us (%.4f V)", elapsed * 1e6, vout);
      previous = vout;
    end

    // REPORT
    $display("vout_model_v = %.4f", vout);
    $display("f_model_mhz = %.3f", f_osc * 1e-6);
    $display("gm_required_us = %.3f", gm_required * 1e6);
    $display("oscillating = %0d", oscillating);
    $display("va_node_v = %.4f", DIVIDE * va);
    $display("i_pump_ua = %.4f", i_pump * 1e6);
    $display("i_clamp_ua = %.4f", i_clamp * 1e6);
    $display("i_loads_ua = %.4f", i_loads * 1e6);
    $display("pin_model_uw = %.3f", p_in * 1e6);
    $finish(0);
  end

endmodule
