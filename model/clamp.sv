// Shunt clamp on the output, as its measured DC curve.
`timescale 1ns/1ps

module clamp #(
  parameter FILE = "clamp.txt"
) (
  input real v,
  output real i
);
  `include "curve_table.svh"

  localparam real CURRENT_FLOOR = 1e-18;

  // INTERPOLATION
  // ln(i) is linear in v between points, and the last segment carries on
  // above the table.
  function automatic real log_current(input integer k);
    return $ln(table_i[k] > CURRENT_FLOOR ? table_i[k] : CURRENT_FLOOR);
  endfunction

  function automatic real current(input real v);
    int k;
    real slope;
    if (table_count == 1 || v <= table_v[0])
      return $exp(log_current(0));
    k = 1;
    while (k < table_count - 1 && v > table_v[k])
      k++;
    slope = (log_current(k) - log_current(k - 1)) / (table_v[k] - table_v[k - 1]);
    return $exp(log_current(k - 1) + slope * (v - table_v[k - 1]));
  endfunction

  initial read_table(FILE);

  assign i = table_count > 0 ? current(v) : 0.0;

endmodule
