`timescale 1ps/1fs
// Behavioural oscillator fitted to the ring's measured tuning, for closing the loop.
module dco_model (
  input  wire       en,
  input  wire [5:0] band,
  input  wire [7:0] fine,
  output reg        clk
);

  real center_hz;      // frequency at the preset band and fine code
  real band_step;      // relative step a band
  real fine_step_hz;   // Hz a fine code
  real band_preset, fine_preset;
  real frequency_hz, half_ps;
  integer file, status;

  // PARAMETERS FROM THE BENCH
  initial begin
    center_hz = 5.55e9;
    band_step = 0.015;
    fine_step_hz = 1.0e6;
    band_preset = 32.0;
    fine_preset = 128.0;
    file = $fopen("models.txt", "r");
    if (file == 0) begin
      $display("dco_model: no models.txt");
      $finish;
    end
    status = $fscanf(file, "%f %f %f %f %f", center_hz, band_step, fine_step_hz, band_preset, fine_preset);
    $fclose(file);
    if (status != 5) begin
      $display("dco_model: models.txt has %0d of 5 values", status);
      $finish;
    end
    clk = 1'b0;
  end

  // RING
  always begin
    frequency_hz = center_hz * (1.0 + band_step * (band - band_preset)) + fine_step_hz * (fine - fine_preset);
    half_ps = 0.5e12 / frequency_hz;
    if (en === 1'b1 && ^{band, fine} !== 1'bx) begin
      #(half_ps) clk = ~clk;
    end else begin
      clk = 1'b0;
      @(en or band or fine);
    end
  end

endmodule
