// Testbench of the residue cancellation and its gain refinement, driven by the MASH on N = 22.2.
`timescale 1ps/1ps
module tb_qe_cancel;

  localparam real TRUE_GAIN = 70.0;         // fine LSB per UI
  localparam int  TARGET    = 109;          // fine LSB

  logic               clk = 1'b0;
  logic               rst_n = 1'b0;
  logic               learn = 1'b0;
  logic [3:0]         p;
  logic signed [21:0] residue;
  logic signed [12:0] code;
  logic signed [17:0] corrected;
  logic [19:0]        gain;
  logic               error_positive, error_negative;

  mash11 mash (
    .clk          (clk),
    .rst_n        (rst_n),
    .n_int        (5'd22),
    .n_frac       (20'd209715),
    .n_int_reset  (5'd22),
    .n_frac_reset (20'd209715),
    .first_only   (1'b0),
    .calibrate    (1'b0),
    .clear        (1'b0),
    .clear_value  (20'd0),
    .carry        (),
    .p            (p),
    .residue      (residue)
  );

  qe_cancel dut (
    .clk            (clk),
    .rst_n          (rst_n),
    .gain_reset     (16'd16640),           // 65 fine LSB per UI
    .load           (1'b0),
    .gain_preset    (16'd0),
    .code           (code),
    .correction     (8'sd0),
    .residue        (residue),
    .corrected      (corrected),
    .learn          (learn),
    .error_positive (error_positive),
    .error_negative (error_negative),
    .gain           (gain)
  );

  assign error_positive = corrected > 18'(TARGET * 16);
  assign error_negative = corrected < 18'(TARGET * 16);

  always #2000 clk = ~clk;

  // CONVERTER MODEL
  // The reading is the target plus the true gain times the residue, quantised with a uniform dither.
  real    phase, deviation, worst;
  int     seed = 11;

  // The cancellation registers the residue with the word, so the reading follows the registered residue.
  always @(negedge clk) begin
    phase = real'(dut.residue_word) / 1048576.0;
    code  = $rtoi($floor(real'(TARGET) + TRUE_GAIN * phase + real'($urandom(seed) % 1000) / 1000.0));
  end

  initial begin
    repeat (2) @(posedge clk);
    #100 rst_n = 1'b1;

    // EXACT SUBTRACTION
    worst = 0.0;
    for (int n = 0; n < 200; n++) begin
      @(posedge clk);
      #3000;
      deviation = real'(corrected) - 16.0 * (real'(code) - real'(gain) / 4096.0 * real'(dut.residue_word) / 1048576.0);
      if (deviation < 0.0) deviation = -deviation;
      if (deviation > worst) worst = deviation;
    end
    $display("worst_deviation_milli = %0d", int'(worst * 1000.0));

    // REFINEMENT
    learn = 1'b1;
    repeat (60000) @(posedge clk);
    $display("gain_start_milli = 65000");
    $display("gain_end_milli = %0d", int'(real'(gain) / 4.096));
    $finish;
  end

endmodule
