module pump_table (
  input  logic [2:0] band,
  input  logic [4:0] int_code,
  input  logic [1:0] frac_top,
  output logic [6:0] code
);

`include "pump_table.svh"

endmodule
