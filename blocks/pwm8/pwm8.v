// Drives pwm high while a free-running 8-bit count is below a loaded duty value.
module pwm8 (
  input        clk,
  input        rst_n,
  input        load,
  input  [7:0] duty,
  output       pwm,
  output       wrap
);

  // RESET SYNCHRONISER
  // rst_n clears both stages at once and is released on the second clock edge, so it reaches no other register.
  reg reset_meta_n;
  reg reset_sync_n;

  always @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      reset_meta_n <= 1'b0;
      reset_sync_n <= 1'b0;
    end else begin
      reset_meta_n <= 1'b1;
      reset_sync_n <= reset_meta_n;
    end
  end

  // COUNT AND DUTY
  reg  [7:0] count;
  reg  [7:0] duty_level;
  reg        pwm_out;
  reg        wrap_out;

  wire [7:0] count_next = count + 8'd1;
  wire [7:0] duty_next  = load ? duty : duty_level;

  // The outputs are registered on the next count, so pwm and wrap leave the block without glitches.
  always @(posedge clk or negedge reset_sync_n) begin
    if (!reset_sync_n) begin
      count      <= 8'd0;
      duty_level <= 8'd0;
      pwm_out    <= 1'b0;
      wrap_out   <= 1'b0;
    end else begin
      count      <= count_next;
      duty_level <= duty_next;
      pwm_out    <= (count_next < duty_next);
      wrap_out   <= (count_next == 8'd255);
    end
  end

  assign pwm  = pwm_out;
  assign wrap = wrap_out;

  // SPARE BANK
  // Every input is tied to LO of the bank's own tie, so a metal change finds a driver or a register here.
  wire spare_lo;

  (* keep *)
  elkora__tiehilo_1 spare_tie (.HI(), .LO(spare_lo));

  (* keep *)
  elkora__spare_1 spare_gates (
    .INV_A(spare_lo), .NOR_A(spare_lo), .NOR_B(spare_lo), .NAND_A(spare_lo), .NAND_B(spare_lo),
    .INV_Y(), .NOR_Y(), .NAND_Y(), .HI(), .LO()
  );

  (* keep *)
  elkora__buf_1 spare_buf_1 (.A(spare_lo), .X());

  (* keep *)
  elkora__buf_2 spare_buf_2 (.A(spare_lo), .X());

  (* keep *)
  elkora__buf_4 spare_buf_4 (.A(spare_lo), .X());

  (* keep *)
  elkora__buf_8 spare_buf_8 (.A(spare_lo), .X());

  (* keep *)
  elkora__inv_2 spare_inv_2 (.A(spare_lo), .Y());

  (* keep *)
  elkora__inv_4 spare_inv_4 (.A(spare_lo), .Y());

  (* keep *)
  elkora__dfxtp_1 spare_dfxtp_1 (.CLK(spare_lo), .D(spare_lo), .Q());

  (* keep *)
  elkora__dfrtp_1 spare_dfrtp_1 (.CLK(spare_lo), .D(spare_lo), .RESET_B(spare_lo), .Q());

endmodule
