// Reports the odd parity of a 4-bit word.
module parity4 (
  input  [3:0] d,
  output       odd
);

  assign odd = ^d;

endmodule
