// Dickson charge pump driven by a sine: output current and input power.
`timescale 1ns/1ps

module dickson #(
  parameter integer N = 9,
  parameter real ISAT = 2.9e-11,
  parameter real N_IDEAL = 1.09,
  parameter real TEMP_C = 27.0,
  parameter real C_PUMP = 1.85e-12,
  parameter real DIVIDE = 0.88
) (
  input real vin,
  input real vout,
  input real va,
  input real f,
  output real i_out,
  output real p_in
);
  import copstart_math::*;

  localparam real NPHI = N_IDEAL * thermal_voltage(TEMP_C);
  localparam real U_LOW = -60.0;
  localparam real U_HIGH = 60.0;
  localparam real U_TOLERANCE = 1e-14;
  localparam integer BISECTIONS = 100;

  real amplitude;      // node amplitude V_A
  real ratio_1;        // V_A / n phi_t
  real ratio_2;        // 2 V_A / n phi_t
  real open_circuit;   // output at u = 0
  real transfer;       // volts per ampere of load lost to charge sharing
  real u;              // ln(1 + I_L / ISAT)

  // OUTPUT VOLTAGE AGAINST u
  function automatic real output_voltage(input real open_circuit, input real transfer,
                                         input real u);
    return open_circuit - N * NPHI * u                    // (4.25)
           - transfer * ISAT * ($exp(u) - 1.0);
  endfunction

  // BISECTION
  // The output falls strictly as u rises, so the low end of the bracket
  // always stays on the side above vout.
  function automatic real solve_u(input real open_circuit, input real transfer,
                                  input real vout);
    real low, high, middle;
    low = U_LOW;
    high = U_HIGH;
    for (int k = 0; k < BISECTIONS && high - low > U_TOLERANCE; k++) begin
      middle = 0.5 * (low + high);
      if (output_voltage(open_circuit, transfer, middle) > vout)
        low = middle;
      else
        high = middle;
    end
    return 0.5 * (low + high);
  endfunction

  // SWING
  assign amplitude = DIVIDE * va;
  assign ratio_1 = amplitude / NPHI;
  assign ratio_2 = 2.0 * amplitude / NPHI;

  // OUTPUT CURRENT
  assign open_circuit = vin + 2.0 * NPHI * $ln(bessel_i0(ratio_1))
                        + (N - 2) * NPHI * $ln(bessel_i0(ratio_2));  // (4.25)

  // Without a swing no charge crosses the pump capacitors and only the diode
  // chain is left.
  assign transfer = amplitude > 0.0 ? (N - 1) * DIVIDE / (f * C_PUMP) : 0.0;

  assign u = solve_u(open_circuit, transfer, vout);
  assign i_out = ISAT * ($exp(u) - 1.0);

  // INPUT POWER
  assign p_in = i_out * vin + (ISAT + i_out) * 2.0 * amplitude
                * (bessel_i1(ratio_1) / bessel_i0(ratio_1)
                   + (N - 2) * bessel_i1(ratio_2) / bessel_i0(ratio_2));  // (4.26)

endmodule
