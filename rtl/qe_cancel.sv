// Cancellation of the MASH phase residue from the converter reading.
module qe_cancel (
  input  logic               clk,
  input  logic               rst_n,
  input  logic [15:0]        gain_reset,      // fine LSB per UI, 8 fraction bits
  input  logic               load,
  input  logic [15:0]        gain_preset,
  input  logic signed [12:0] code,            // fine LSB
  input  logic signed [7:0]  correction,      // 1/8 fine LSB
  input  logic signed [21:0] residue,         // UI, 20 fraction bits, of the word registered on the next edge
  output logic signed [17:0] corrected,       // fine LSB, 4 fraction bits
  input  logic               learn,
  input  logic               error_positive,
  input  logic               error_negative,
  output logic [19:0]        gain             // fine LSB per UI, 12 fraction bits
);

  // PREDICTED PHASE
  // The prediction is registered together with the converter word, so that the multiplier stays
  // out of the path from the word to the fine code.
  logic signed [13:0] residue_short;     // UI, 12 fraction bits
  logic signed [34:0] product;           // fine LSB, 24 fraction bits
  logic signed [14:0] predicted;         // fine LSB, 4 fraction bits, registered
  logic signed [21:0] residue_word;

  assign residue_short = 14'((residue + 22'sd128) >>> 8);
  assign product       = residue_short * $signed({1'b0, gain});

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      predicted    <= '0;
      residue_word <= '0;
    end else begin
      predicted    <= 15'((product + 35'sd524288) >>> 20);
      residue_word <= residue;
    end

  // CORRECTED READING
  assign corrected = $signed({code, 4'd0}) - 18'(correction) * 18'sd2 - 18'(predicted);

  // GAIN REFINEMENT
  // Sign-sign LMS against the residue in steps of 1/4096 fine LSB per UI.
  logic residue_positive, residue_negative, raise, lower;

  assign residue_positive = !residue_word[21] && residue_word != '0;
  assign residue_negative = residue_word[21];
  assign raise = learn && ((error_positive && residue_positive) || (error_negative && residue_negative));
  assign lower = learn && ((error_positive && residue_negative) || (error_negative && residue_positive));

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n)                   gain <= {gain_reset, 4'd0};
    else if (load)                gain <= {gain_preset, 4'd0};
    else if (raise && ~&gain)     gain <= gain + 20'd1;
    else if (lower && |gain)      gain <= gain - 20'd1;

endmodule
