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

  // SPARE GATES
  // Each input is tied to LO of its own instance, so a metal change can free and drive it.
  wire [1:0] spare_lo;

  (* keep *)
  elkora__spare_1 spare_0 (
    .INV_A(spare_lo[0]), .NOR_A(spare_lo[0]), .NOR_B(spare_lo[0]), .NAND_A(spare_lo[0]), .NAND_B(spare_lo[0]),
    .INV_Y(), .NOR_Y(), .NAND_Y(), .HI(), .LO(spare_lo[0])
  );

  (* keep *)
  elkora__spare_1 spare_1 (
    .INV_A(spare_lo[1]), .NOR_A(spare_lo[1]), .NOR_B(spare_lo[1]), .NAND_A(spare_lo[1]), .NAND_B(spare_lo[1]),
    .INV_Y(), .NOR_Y(), .NAND_Y(), .HI(), .LO(spare_lo[1])
  );

  // SPARE DRIVES
  // One of each drive, its input tied to LO of the bank's own tie, so a metal change finds a stronger driver here.
  wire spare_bank_lo;

  (* keep *)
  elkora__tiehilo_1 spare_tie (.HI(), .LO(spare_bank_lo));

  (* keep *)
  elkora__buf_1 spare_buf_1 (.A(spare_bank_lo), .X());

  (* keep *)
  elkora__buf_2 spare_buf_2 (.A(spare_bank_lo), .X());

  (* keep *)
  elkora__buf_4 spare_buf_4 (.A(spare_bank_lo), .X());

  (* keep *)
  elkora__buf_8 spare_buf_8 (.A(spare_bank_lo), .X());

  (* keep *)
  elkora__inv_2 spare_inv_2 (.A(spare_bank_lo), .Y());

  (* keep *)
  elkora__inv_4 spare_inv_4 (.A(spare_bank_lo), .Y());

endmodule
