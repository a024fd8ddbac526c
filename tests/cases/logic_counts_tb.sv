// Prints known counts for the logic bench's own tests.
module logic_counts_tb;
  initial begin
    $display("checks = 7");
    $display("failures = 2");
    $display("unknown_outputs = 1");
    $finish;
  end
endmodule
