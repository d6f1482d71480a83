// Runs the PWM timer through every duty value, loads and resets in mid-count, against a reference model.
`timescale 1ns / 1ps

module pwm8_tb;

  localparam real PERIOD = 10.0;

  reg        clk = 1'b0;
  reg        rst_n = 1'b0;
  reg        load = 1'b0;
  reg  [7:0] duty = 8'd0;
  wire       pwm;
  wire       wrap;

  integer cycles = 0;
  integer errors = 0;
  integer value;
  integer step;
  integer high;

  pwm8 dut (.clk(clk), .rst_n(rst_n), .load(load), .duty(duty), .pwm(pwm), .wrap(wrap));

  always #(PERIOD / 2) clk = ~clk;

  // REFERENCE MODEL
  // A count that runs once the reset has passed two clock edges, and the duty value last loaded.
  reg [1:0] model_release;
  reg [7:0] model_count;
  reg [7:0] model_duty;

  always @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      model_release <= 2'b00;
      model_count   <= 8'd0;
      model_duty    <= 8'd0;
    end else begin
      model_release <= {model_release[0], 1'b1};
      if (model_release[1]) begin
        model_count <= model_count + 8'd1;
        if (load)
          model_duty <= duty;
      end
    end
  end

  wire expected_pwm  = (model_count < model_duty);
  wire expected_wrap = (model_count == 8'd255);

  task check(input [8*12-1:0] where);
    begin
      if (pwm !== expected_pwm || wrap !== expected_wrap) begin
        errors = errors + 1;
        if (errors <= 20)
          $display("BENCH FAIL: %0s at %0t, count %0d duty %0d: pwm %b wrap %b, expected %b %b", where, $time,
                   model_count, model_duty, pwm, wrap, expected_pwm, expected_wrap);
      end
    end
  endtask

  // Inputs change and outputs are compared at the falling edge, half a period clear of the registers.
  always @(negedge clk) begin
    cycles = cycles + 1;
    check("cycle");
  end

  // STIMULUS HELPERS
  task wait_cycles(input integer count);
    repeat (count) @(negedge clk);
  endtask

  task wait_wrap;
    begin
      @(negedge clk);
      while (wrap !== 1'b1)
        @(negedge clk);
    end
  endtask

  // Loads one value, with other values on duty before and after it that must not be taken.
  task load_duty(input [7:0] level);
    begin
      duty = ~level;
      @(negedge clk);
      load = 1'b1;
      duty = level;
      @(negedge clk);
      load = 1'b0;
      duty = level ^ 8'h5a;
    end
  endtask

  // Counts the cycles with pwm high over the period that follows the next wrap.
  task count_high(output integer total);
    begin
      wait_wrap;
      total = 0;
      repeat (256) begin
        @(negedge clk);
        if (pwm === 1'b1)
          total = total + 1;
      end
      if (wrap !== 1'b1) begin
        errors = errors + 1;
        $display("BENCH FAIL: wrap missing 256 cycles after the last one at %0t", $time);
      end
    end
  endtask

  // WATCHDOG
  initial begin
    #(PERIOD * 300000);
    $display("BENCH FAIL: watchdog at %0t", $time);
    $finish;
  end

  initial begin
    // RESET AT START
    wait_cycles(3);
    #(PERIOD / 4) rst_n = 1'b1;
    wait_cycles(4);

    // EVERY DUTY VALUE
    // The order is scrambled and each load lands at another point of the count.
    for (step = 0; step < 256; step = step + 1) begin
      value = (step * 167 + 41) % 256;
      wait_cycles((step * 29) % 256);
      load_duty(value[7:0]);
      count_high(high);
      if (high != value) begin
        errors = errors + 1;
        $display("BENCH FAIL: duty %0d gave %0d cycles of pwm high", value, high);
      end
    end

    // LOAD IN MID-COUNT
    load_duty(8'd20);
    wait_wrap;
    wait_cycles(100);
    load_duty(8'd200);
    wait_cycles(40);
    load_duty(8'd50);
    wait_cycles(3);
    load = 1'b1;
    for (step = 0; step < 6; step = step + 1) begin
      duty = 8'd150 + step * 20;
      @(negedge clk);
    end
    load = 1'b0;
    wait_cycles(300);

    // RESET IN MID-COUNT
    // Asserted between edges, so the registers must clear at once and stay clear until two edges after release.
    load_duty(8'd192);
    wait_wrap;
    wait_cycles(130);
    #(PERIOD / 8) rst_n = 1'b0;
    #1 check("reset");
    load_duty(8'd90);
    wait_cycles(2);
    #(PERIOD / 4) rst_n = 1'b1;
    #1 check("release");
    wait_cycles(600);

    // RESET AT WRAP AND A SHORT PULSE
    load_duty(8'd255);
    wait_wrap;
    #(PERIOD / 8) rst_n = 1'b0;
    #1 check("reset");
    wait_cycles(1);
    #(PERIOD / 4) rst_n = 1'b1;
    load_duty(8'd128);
    wait_cycles(70);
    #(PERIOD / 8) rst_n = 1'b0;
    #(PERIOD / 4) rst_n = 1'b1;
    #1 check("pulse");
    load_duty(8'd7);
    wait_cycles(600);

    $display("FIGURE cycles %0d", cycles);
    if (errors == 0)
      $display("BENCH PASS");
    else
      $display("BENCH FAIL: %0d errors", errors);
    $finish;
  end

endmodule
