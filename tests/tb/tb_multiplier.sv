// Testbench of the sequential multiplier and of a divider whose divisor is narrower than its dividend.
`timescale 1ps/1ps
module tb_multiplier;

  logic               clk = 1'b0;
  logic               rst_n = 1'b0;
  logic               start = 1'b0;
  logic signed [37:0] a;
  logic signed [25:0] b;
  logic signed [63:0] product;
  logic               done;

  multiplier #(.A_WIDTH(38), .B_WIDTH(26)) multiply (
    .clk     (clk),
    .rst_n   (rst_n),
    .start   (start),
    .a       (a),
    .b       (b),
    .busy    (),
    .done    (done),
    .product (product)
  );

  logic        divide_start = 1'b0;
  logic [47:0] dividend, quotient;
  logic [25:0] divisor;
  logic        divide_done;

  divider #(.WIDTH(48), .DIVISOR_WIDTH(26)) divide (
    .clk      (clk),
    .rst_n    (rst_n),
    .start    (divide_start),
    .half     (1'b0),
    .dividend (dividend),
    .divisor  (divisor),
    .busy     (),
    .done     (divide_done),
    .quotient (quotient)
  );

  always #2000 clk = ~clk;

  int cycles;

  task automatic multiply_once(input logic signed [37:0] left, input logic signed [25:0] right, input string name);
    @(negedge clk);
    a     = left;
    b     = right;
    start = 1'b1;
    @(negedge clk);
    start  = 1'b0;
    cycles = 1;
    while (!done) begin
      @(negedge clk);
      cycles++;
    end
    $display("%s = %0d", name, product);
  endtask

  task automatic divide_once(input logic [47:0] top, input logic [25:0] bottom, input string name);
    @(negedge clk);
    dividend     = top;
    divisor      = bottom;
    divide_start = 1'b1;
    @(negedge clk);
    divide_start = 1'b0;
    @(posedge divide_done);
    #100 $display("%s = %0d", name, quotient);
  endtask

  // RANDOM PRODUCTS
  // Products of random operands of either sign are checked here, and the count of wrong ones printed.
  int wrong;

  initial begin
    #3000 rst_n = 1'b1;

    // PRODUCTS
    multiply_once(38'sd123456789, 26'sd1000, "positive");
    $display("product_cycles = %0d", cycles);
    multiply_once(-38'sd123456789, 26'sd1000, "negative_left");
    multiply_once(38'sd123456789, -26'sd1000, "negative_right");
    multiply_once(-38'sd3, -26'sd7, "negative_both");
    multiply_once(38'sh1F_FFFF_FFFF, -26'sh200_0000, "extreme");
    wrong = 0;
    for (int k = 0; k < 200; k++) begin
      multiply_once({$random, $random}, $random, "random");
      if (product != 64'(a) * 64'(b)) wrong++;
    end
    $display("random_wrong = %0d", wrong);

    // QUOTIENTS
    divide_once(48'h7FFF_FFFF_FFFF, 26'd3, "quotient_large");
    divide_once(48'd52 << 40, 26'h3FF_FFFF, "quotient_wide_divisor");
    divide_once(48'd12345, 26'd0, "quotient_by_zero");
    $finish;
  end

endmodule
