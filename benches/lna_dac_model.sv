// Unit count of the bias DAC for a trim code, for the logic testbenches.
module lna_dac_model (
  input  logic [4:0] TRIM,
  output logic [6:0] UNITS
);

  localparam int FIXED_UNITS = 42;

  // Every bit weighs on its own, so a swapped or stuck bit moves the count.
  assign UNITS = 7'(FIXED_UNITS) + 7'(16 * TRIM[4]) + 7'(8 * TRIM[3]) + 7'(4 * TRIM[2])
               + 7'(2 * TRIM[1]) + 7'(TRIM[0]);

endmodule
