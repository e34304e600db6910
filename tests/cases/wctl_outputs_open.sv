module wctl (
  input  logic clk,
  input  logic rst_n,
  input  logic stop,
  output logic start,
  output logic held
);
endmodule
