// Drives the comparator through every pair of 4-bit words and checks both outputs.
`timescale 1ns / 1ps

module eq4_tb;

  reg  [3:0] a;
  reg  [3:0] b;
  wire       eq;
  wire [1:0] id;

  integer pair;
  integer errors;

  eq4 dut (.a(a), .b(b), .eq(eq), .id(id));

  // WATCHDOG
  initial begin
    #10000;
    $display("BENCH FAIL: watchdog at %0t", $time);
    $finish;
  end

  // ALL 256 PAIRS
  initial begin
    errors = 0;
    for (pair = 0; pair < 256; pair = pair + 1) begin
      {a, b} = pair[7:0];
      #10;
      if (eq !== (a == b)) begin
        errors = errors + 1;
        $display("BENCH FAIL: a %h b %h gave eq %b", a, b, eq);
      end
      if (id !== 2'b10) begin
        errors = errors + 1;
        $display("BENCH FAIL: a %h b %h gave id %b", a, b, id);
      end
    end
    $display("FIGURE cycles 256");
    if (errors == 0)
      $display("BENCH PASS");
    else
      $display("BENCH FAIL: %0d errors", errors);
    $finish;
  end

endmodule
