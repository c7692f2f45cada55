`timescale 1ps/1fs
// Bench-only divider that counts half cycles of the behavioural oscillator and gates its FB edge.
module loop_divider (
  input  wire [1:0] div_in,   // half-cycle clock, oscillator phase high
  input  wire [3:0] p,
  output reg  [1:0] div_out   // FB follows the oscillator, FB held high
);

  localparam logic [6:0] HIGH_CYCLES = 7'd1;

  // An adc_bridge input between its thresholds reads as X, so only a known 1 counts.
  wire clock = div_in[1] === 1'b1;
  wire phase_high = div_in[0] === 1'b1;

  logic [4:0] modulus = 5'd22;
  logic [6:0] half = 2 * HIGH_CYCLES + 7'd2;   // past the FB pulse, so none comes at the start
  wire  [6:0] next = half + 7'd1;

  initial div_out = 2'b00;

  // The clock rises a quarter cycle before and after each oscillator rise. A count ends only on the
  // edge before a rise, so the count finds its phase within one half cycle of the start. P is taken
  // there, a quarter cycle before the FB edge of the period it sets.
  always @(posedge clock) begin
    if (!phase_high && (next >= {1'b0, modulus, 1'b0} || ^modulus === 1'bx)) begin
      half    <= 7'd0;
      modulus <= 5'd16 + {1'b0, p};
      div_out <= 2'b10;
    end else begin
      half    <= next;
      div_out <= {next == 2 * HIGH_CYCLES + 7'd1, next >= 7'd1 && next <= 2 * HIGH_CYCLES};
    end
  end

endmodule
