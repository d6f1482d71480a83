// Compares two 4-bit words for equality and reports a constant block identifier.
module eq4 (
  input  [3:0] a,
  input  [3:0] b,
  output       eq,
  output [1:0] id
);

  localparam [1:0] BLOCK_ID = 2'b10;

  assign eq = (a == b);
  assign id = BLOCK_ID;

endmodule
