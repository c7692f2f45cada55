// MASH 1-1 modulus sequencer for the multi-modulus divider.
module mash11 (
  input  logic               clk,
  input  logic               rst_n,
  input  logic [4:0]         n_int,
  input  logic [19:0]        n_frac,
  input  logic [4:0]         n_int_reset,
  input  logic [19:0]        n_frac_reset,
  input  logic               first_only,  // first stage alone, for the table fill
  input  logic               calibrate,   // modulus 31, for frequency counts
  input  logic               clear,       // accumulators preset, while the loop is open
  input  logic [19:0]        clear_value, // first accumulator after a clear
  output logic               carry,       // first-stage carry, presented with the residue
  output logic [3:0]         p,           // modulus minus 16
  output logic signed [21:0] residue      // UI, 20 fraction bits
);

  logic [19:0]        first_acc, second_acc;
  logic               second_carry_q;
  logic               owed;        // whole period still owed from the reset start
  logic [4:0]         modulus;
  logic signed [21:0] residue_now, residue_delay;

  // ACCUMULATORS
  // FB keeps the modulus held in reset for the first two windows after release, which leaves it
  // 2f of a period early against the fractional clock. The first accumulator starts from that
  // debt (its whole period in owed, paid with the first modulus), so the residue follows the moduli
  // that FB really counts and the later carries bring FB back.
  logic [20:0]       first_sum, second_sum;
  logic              first_carry, second_carry;
  logic signed [2:0] swing;

  assign first_sum    = {1'b0, first_acc} + {1'b0, n_frac};
  assign first_carry  = first_sum[20];
  assign second_sum   = {1'b0, second_acc} + {1'b0, first_sum[19:0]};
  assign second_carry = second_sum[20];
  assign swing        = first_only ? $signed({2'b00, first_carry})
                      : $signed({2'b00, first_carry}) + $signed({2'b00, second_carry})
                        - $signed({2'b00, second_carry_q});

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      first_acc      <= {n_frac_reset[18:0], 1'b0};
      second_acc     <= '0;
      second_carry_q <= 1'b0;
      owed           <= n_frac_reset[19];
      modulus        <= n_int_reset;
    end else if (clear) begin
      first_acc      <= clear_value;
      second_acc     <= '0;
      second_carry_q <= 1'b0;
      owed           <= 1'b0;
      modulus        <= n_int;
    end else begin
      first_acc      <= first_sum[19:0];
      second_acc     <= first_only ? '0 : second_sum[19:0];
      second_carry_q <= first_only ? 1'b0 : second_carry;
      owed           <= 1'b0;
      modulus        <= calibrate ? 5'd31 : n_int + 5'(swing) + 5'(owed);
    end

  // MODULUS LAUNCH
  // P changes on the falling edge so that it is stable for 2 ns either side of the FB edge that loads it.
  always_ff @(negedge clk or negedge rst_n)
    if (!rst_n) p <= 4'(n_int_reset - 5'd16);
    else        p <= 4'(modulus - 5'd16);

  // PHASE RESIDUE
  // The running sum of modulus minus N.f equals the second carry minus the first accumulator. The
  // modulus computed at edge m is loaded by FB one cycle later and moves FB from the next cycle on,
  // so the sum up to m disturbs the window opened at edge m+2 and is presented from edge m+2.
  // With the first stage alone the second accumulator and its carry stay at zero. The residues of
  // the first windows after reset hold one and two periods of the held modulus against N.f.
  logic carry_now, carry_delay;

  assign residue_now = $signed({1'b0, second_carry_q, 20'd0}) - $signed({2'b00, first_acc})
                     - $signed({1'b0, owed, 20'd0});

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      residue_delay <= -$signed({2'b00, n_frac_reset});
      residue       <= '0;
      carry_now     <= 1'b0;
      carry_delay   <= 1'b0;
      carry         <= 1'b0;
    end else begin
      residue_delay <= residue_now;
      residue       <= residue_delay;
      carry_now     <= first_carry;
      carry_delay   <= carry_now;
      carry         <= carry_delay;
    end

endmodule
