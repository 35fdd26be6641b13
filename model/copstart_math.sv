// Bessel functions and thermal voltage shared by the copstart model blocks.
`timescale 1ns/1ps

package copstart_math;

  localparam real PI = 3.14159265358979323846;
  localparam real BOLTZMANN = 1.380649e-23;
  localparam real CHARGE = 1.602176634e-19;
  localparam real KELVIN = 273.15;
  localparam real SERIES_TOLERANCE = 1e-17;
  localparam integer SERIES_TERMS = 200;

  // MODIFIED BESSEL FUNCTIONS
  // Each term is built from the previous one, so neither (x/2)^(2k) nor k!
  // is formed on its own and nothing overflows up to x = 40.
  function automatic real bessel_i0(input real x);
    real quarter, term, sum;
    quarter = x * x / 4.0;
    term = 1.0;
    sum = 1.0;
    for (int k = 1; k < SERIES_TERMS && term > SERIES_TOLERANCE * sum; k++) begin
      term = term * quarter / (real'(k) * k);
      sum += term;
    end
    return sum;
  endfunction

  function automatic real bessel_i1(input real x);
    real quarter, term, sum;
    quarter = x * x / 4.0;
    term = x / 2.0;
    sum = term;
    for (int k = 1; k < SERIES_TERMS && term > SERIES_TOLERANCE * sum; k++) begin
      term = term * quarter / (real'(k) * (k + 1));
      sum += term;
    end
    return sum;
  endfunction

  // THERMAL VOLTAGE
  function automatic real thermal_voltage(input real temp_c);
    return BOLTZMANN * (temp_c + KELVIN) / CHARGE;
  endfunction

endpackage
