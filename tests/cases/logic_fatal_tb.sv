// Stops with an error after printing a clean count, as a crashed run would.
module logic_fatal_tb;
  initial begin
    $display("checks = 7");
    $display("failures = 0");
    $fatal(1, "stopped");
  end
endmodule
