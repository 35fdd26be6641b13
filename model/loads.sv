// Reference and comparator supply current drawn from the output.
`timescale 1ns/1ps

module loads #(
  parameter FILE = "loads.txt"
) (
  input real v,
  output real i
);
  `include "curve_table.svh"

  // INTERPOLATION
  function automatic real current(input real v);
    int k;
    if (table_count == 1 || v <= table_v[0])
      return table_i[0];
    if (v >= table_v[table_count - 1])
      return table_i[table_count - 1];
    k = 1;
    while (v > table_v[k])
      k++;
    return table_i[k - 1] + (table_i[k] - table_i[k - 1])
           * (v - table_v[k - 1]) / (table_v[k] - table_v[k - 1]);
  endfunction

  initial read_table(FILE);

  assign i = table_count > 0 ? current(v) : 0.0;

endmodule
