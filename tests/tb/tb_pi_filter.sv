// Testbench of the loop filter: error signs, gears and the integrator clamp.
`timescale 1ps/1ps
module tb_pi_filter;

  localparam logic [14:0] TARGET = 15'd872;     // 109 fine LSB
  localparam logic [15:0] NORM   = 16'd4096;    // 4 fine codes per fine LSB
  localparam logic [7:0]  PRESET = 8'd128;

  logic               clk = 1'b0;
  logic               rst_n = 1'b0;
  logic               run = 1'b1;
  logic signed [17:0] corrected;
  logic [7:0]         fine;
  logic signed [15:0] phase_error;
  logic               error_positive, error_negative, acquisition;

  pi_filter dut (
    .clk            (clk),
    .rst_n          (rst_n),
    .fine_reset     (PRESET),
    .integral_reset (40'd0),
    .run            (run),
    .hold           (1'b0),
    .acquire        (1'b0),
    .integral_load  (1'b0),
    .integral_value (40'sd0),
    .adjust         (40'sd0),
    .corrected      (corrected),
    .target         (TARGET),
    .norm           (NORM),
    .fine_preset    (PRESET),
    .fine           (fine),
    .phase_error    (phase_error),
    .error_positive (error_positive),
    .error_negative (error_negative),
    .acquisition    (acquisition),
    .integral       ()
  );

  always #2000 clk = ~clk;

  // Sets the reading to the target plus an error in 1/16 fine LSB.
  task automatic set_error(input int error);
    corrected = 18'(2 * int'(TARGET) + error);
  endtask

  task automatic restart(input logic closed);
    rst_n = 1'b0;
    run   = closed;
    set_error(0);
    repeat (2) @(posedge clk);
    #100 rst_n = 1'b1;
  endtask

  // Prints one line per cycle: scenario, cycle, fine code, integral, gear.
  task automatic record(input string scenario, input int cycles);
    for (int n = 1; n <= cycles; n++) begin
      @(posedge clk);
      #100 $display("%s %0d %0d %0d %0d %0d", scenario, n, fine, dut.integral, acquisition, phase_error);
    end
  endtask

  initial begin
    // LATE AND EARLY FB
    restart(1'b1);
    set_error(20 * 16);
    record("late", 4);

    restart(1'b1);
    set_error(-20 * 16);
    record("early", 4);

    // GEARS
    restart(1'b1);
    set_error(20 * 16);
    record("nominal", 40);

    restart(1'b0);
    @(posedge clk);
    #100 run = 1'b1;
    set_error(20 * 16);
    record("acquisition", 40);

    // CLAMP
    restart(1'b1);
    set_error(200 * 16);
    record("wind", 200);
    set_error(-20 * 16);
    record("unwind", 4);

    $finish;
  end

endmodule
