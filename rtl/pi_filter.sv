// Normalised proportional-integral loop filter with two gears.
module pi_filter (
  input  logic               clk,
  input  logic               rst_n,
  input  logic [7:0]         fine_reset,
  input  logic [39:0]        integral_reset,   // 2^-24 fine code
  input  logic               run,              // loop closed
  input  logic               hold,             // keep integral and fine code
  input  logic               acquire,          // restart the acquisition gear
  input  logic               integral_load,
  input  logic signed [39:0] integral_value,   // 2^-24 fine code
  input  logic signed [39:0] adjust,           // added to the integral and the output, 2^-24 fine code
  input  logic signed [17:0] corrected,        // fine LSB, 4 fraction bits
  input  logic [14:0]        target,           // fine LSB, 3 fraction bits
  input  logic [15:0]        norm,             // fine codes per fine LSB, 10 fraction bits
  input  logic [7:0]         fine_preset,
  output logic [7:0]         fine,
  output logic signed [15:0] phase_error,      // fine LSB
  output logic               error_positive,
  output logic               error_negative,
  output logic               acquisition,
  output logic signed [39:0] integral          // 2^-24 fine code
);

  localparam int ACQUISITION_CYCLES = 32;

  // PHASE ERROR
  logic signed [18:0] error;                   // fine LSB, 4 fraction bits

  assign error          = 19'(corrected) - $signed({3'b000, target, 1'b0});
  assign error_positive = !error[18] && error != '0;
  assign error_negative = error[18];

  // GEAR
  // The cycle that closes the loop is the first of the acquisition gear. run_q leaves reset high,
  // so the preset run after reset starts in the nominal gear.
  logic       run_q, closing;
  logic [5:0] gear_count;

  assign closing     = (run && !run_q) || acquire;
  assign acquisition = closing || gear_count != '0;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      run_q      <= 1'b1;
      gear_count <= '0;
    end else begin
      run_q <= run;
      if (closing)               gear_count <= 6'(ACQUISITION_CYCLES - 1);
      else if (!run)             gear_count <= '0;
      else if (gear_count != '0) gear_count <= gear_count - 6'd1;
    end

  // LOOP GAINS
  // With m = error * norm, Kp is 3/32 and Ki 2^-10 nominal, 3/16 and 2^-8 in acquisition. In units
  // of 2^-24 fine code the output is preset + integral + k * m with k = 64 + 32 + 1 nominal and
  // 128 + 64 + 4 in acquisition, and the integral steps by m or 4m. Writing k * m as shifted
  // copies of one product keeps the path from the converter short.
  logic signed [35:0] product;
  logic signed [45:0] shifted_high, shifted_middle, shifted_low;
  logic signed [39:0] step;

  assign product        = error * $signed({1'b0, norm});
  assign shifted_high   = acquisition ? 46'(product) <<< 7 : 46'(product) <<< 6;
  assign shifted_middle = acquisition ? 46'(product) <<< 6 : 46'(product) <<< 5;
  assign shifted_low    = acquisition ? 46'(product) <<< 2 : 46'(product);
  assign step           = 40'(shifted_low);

  // INTEGRAL
  // The integral is clamped so that preset plus integral stays on the fine bank, to avoid wind-up.
  logic signed [39:0] integral_sum, integral_next;
  logic signed [39:0] integral_low, integral_high;

  assign integral_low  = -($signed({32'd0, fine_preset}) <<< 24);
  assign integral_high = $signed({32'd0, 8'd255 - fine_preset}) <<< 24;
  assign integral_sum  = integral + step + adjust;
  assign integral_next = integral_sum < integral_low  ? integral_low  :
                         integral_sum > integral_high ? integral_high : integral_sum;

  // FINE CODE
  // The output adds the product to the integral before its clamp. Both terms share the sign of m,
  // so wherever the clamp would act the output is already at the same bank end.
  logic signed [45:0] total;
  logic [7:0]         fine_next;

  assign total     = ($signed({38'd0, fine_preset}) <<< 24) + 46'sd8388608 + 46'(integral) + 46'(adjust)
                   + shifted_high + shifted_middle + shifted_low;
  assign fine_next = total[45] ? 8'd0 : |total[44:32] ? 8'd255 : total[31:24];

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      integral    <= integral_reset;
      fine        <= fine_reset;
      phase_error <= '0;
    end else begin
      phase_error <= 16'((error + 19'sd8) >>> 4);
      if (integral_load) begin
        integral <= integral_value;
        fine     <= fine_preset;
      end else if (hold) begin
        integral <= integral;
      end else if (!run) begin
        integral <= '0;
        fine     <= fine_preset;
      end else begin
        integral <= integral_next;
        fine     <= fine_next;
      end
    end

endmodule
