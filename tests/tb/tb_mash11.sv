// Testbench of the MASH against an ideal divider that loads P with each FB edge.
`timescale 1ps/1ps
module tb_mash11;

  logic               clk = 1'b0;
  logic               rst_n = 1'b0;
  logic [4:0]         n_int;
  logic [19:0]        n_frac;
  logic [3:0]         p;
  logic signed [21:0] residue;

  mash11 dut (
    .clk          (clk),
    .rst_n        (rst_n),
    .n_int        (n_int),
    .n_frac       (n_frac),
    .n_int_reset  (n_int),
    .n_frac_reset (n_frac),
    .first_only   (1'b0),
    .calibrate    (1'b0),
    .clear        (1'b0),
    .clear_value  (20'd0),
    .carry        (),
    .p            (p),
    .residue      (residue)
  );

  always #2000 clk = ~clk;

  // IDEAL DIVIDER
  // Times are in units of 2^-20 oscillator periods, so every phase below is an exact integer.
  longint fb_time, ref_time, window, offset, modulus_sum;
  int     cycles, modulus, lowest, highest, mismatches;

  initial begin
    if (!$value$plusargs("n_int=%d", n_int)) n_int = 22;
    if (!$value$plusargs("n_frac=%d", n_frac)) n_frac = 0;
    if (!$value$plusargs("cycles=%d", cycles)) cycles = 4096;

    repeat (3) @(posedge clk);
    #100 rst_n = 1'b1;

    // The window of the REF edge that releases reset is the reference, and FB counts the held
    // modulus from there until the first computed one arrives.
    fb_time     = longint'(n_int) << 20;
    ref_time    = (longint'(n_int) << 20) + longint'(n_frac);
    modulus_sum = 0;
    lowest      = 99;
    highest     = 0;
    mismatches  = 0;

    for (int n = 0; n < cycles; n++) begin
      @(posedge clk);
      #100;
      modulus = int'(p) + 16;
      window  = fb_time - ref_time;
      if (n == 0)
        offset = window - longint'(residue);
      modulus_sum += modulus;
      if (modulus < lowest)  lowest = modulus;
      if (modulus > highest) highest = modulus;
      if (window - longint'(residue) != offset) mismatches++;
      fb_time  += longint'(modulus) << 20;
      ref_time += (longint'(n_int) << 20) + longint'(n_frac);
    end

    $display("cycles = %0d", cycles);
    $display("modulus_sum = %0d", modulus_sum);
    $display("modulus_min = %0d", lowest);
    $display("modulus_max = %0d", highest);
    $display("residue_mismatches = %0d", mismatches);
    $display("residue_offset = %0d", offset);
    $finish;
  end

endmodule
