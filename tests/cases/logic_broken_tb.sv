// Does not compile: the port list is never closed.
module logic_broken_tb (
  input logic A;
endmodule
