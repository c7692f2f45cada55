// Testbench of the sequential divider and the lock detector.
`timescale 1ps/1ps
module tb_divider_lock;

  logic        clk = 1'b0;
  logic        rst_n = 1'bx;
  logic        start = 1'b0;
  logic        half = 1'b0;
  logic [47:0] dividend, divisor, quotient;
  logic        busy, done;

  divider #(.WIDTH(48)) divide (
    .clk      (clk),
    .rst_n    (rst_n),
    .start    (start),
    .half     (half),
    .dividend (dividend),
    .divisor  (divisor),
    .busy     (busy),
    .done     (done),
    .quotient (quotient)
  );

  logic               enable = 1'b0;
  logic               clear = 1'b0;
  logic signed [15:0] phase_error = '0;
  logic               lock, lol;

  lock_detect detector (
    .clk         (clk),
    .rst_n       (rst_n),
    .lock_reset  (1'b0),
    .enable      (enable),
    .clear       (clear),
    .phase_error (phase_error),
    .lock        (lock),
    .lol         (lol)
  );

  always #2000 clk = ~clk;

  task automatic divide_once(input logic [47:0] top, input logic [47:0] bottom, input string name);
    int taken;
    @(negedge clk);
    dividend = top;
    divisor  = bottom;
    start    = 1'b1;
    @(negedge clk);
    start = 1'b0;
    taken = 1;
    while (!done) begin
      @(negedge clk);
      taken++;
    end
    $display("%s = %0d", name, quotient);
    $display("%s_cycles = %0d", name, taken);
  endtask

  int cycles;

  initial begin
    #50 rst_n = 1'b0;
    #50 rst_n = 1'b1;

    // DIVISION
    divide_once(48'd1000000, 48'd7, "quotient_small");
    divide_once(48'h7FFF_FFFF_FFFF, 48'd3, "quotient_large");
    divide_once(48'd5, 48'd9, "quotient_zero");
    divide_once(48'd12345, 48'd0, "quotient_by_zero");
    half = 1'b1;
    divide_once(48'd1000000, 48'd7, "half_small");
    divide_once(48'h0000_FFFF_FFFF, 48'h100, "half_top");
    divide_once(48'h0001_0000_0000, 48'h100, "half_over");
    divide_once(48'd12345, 48'd0, "half_by_zero");
    half = 1'b0;

    // LOCK AFTER 64 CYCLES WITHIN 8
    @(negedge clk);
    enable      = 1'b1;
    phase_error = 16'sd20;
    repeat (10) @(negedge clk);
    phase_error = -16'sd8;
    cycles = 0;
    while (!lock && cycles < 200) begin
      @(negedge clk);
      cycles++;
    end
    $display("lock_cycles = %0d", cycles);

    // A SHORT EXCURSION KEEPS LOCK, EIGHT CYCLES OUTSIDE 64 LOSE IT
    phase_error = 16'sd65;
    repeat (7) @(negedge clk);
    phase_error = 16'sd0;
    @(negedge clk);
    $display("short_lock = %0d", lock);
    $display("short_lol = %0d", lol);
    phase_error = -16'sd65;
    cycles = 0;
    while (lock && cycles < 50) begin
      @(negedge clk);
      cycles++;
    end
    $display("loss_cycles = %0d", cycles);
    $display("loss_lol = %0d", lol);
    phase_error = 16'sd0;
    enable      = 1'b0;
    @(negedge clk);
    $display("held_lol = %0d", lol);
    clear = 1'b1;
    @(negedge clk);
    clear = 1'b0;
    $display("cleared_lol = %0d", lol);
    $finish;
  end

endmodule
