// Serial trim register of the LNA bias DAC, reset to the mid code.
module lna_trim (
  input  logic       RST_N,
  input  logic       SCK,
  input  logic       SDI,
  input  logic       LE,
  output logic [4:0] TRIM
);

  localparam logic [4:0] RESET_CODE = 5'b10000;

  logic [4:0] shift;

  // SHIFT REGISTER, MSB FIRST
  always_ff @(posedge SCK or negedge RST_N)
    if (!RST_N) shift <= RESET_CODE;
    else        shift <= {shift[3:0], SDI};

  // HOLDING REGISTER
  // LE is a clock of its own; the host raises it with SCK idle low.
  always_ff @(posedge LE or negedge RST_N)
    if (!RST_N) TRIM <= RESET_CODE;
    else        TRIM <= shift;

endmodule
