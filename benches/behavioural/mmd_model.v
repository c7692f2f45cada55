`timescale 1ps/1fs
// Behavioural divider with the transistor divider's load rule: P taken at each FB rise sets the next FB period.
module mmd_model #(
  parameter real DELAY_PS = 40.0
) (
  input  wire       clk,
  input  wire [3:0] p,
  output reg        fb
);

  integer count;
  integer modulus;

  initial begin
    fb = 1'b0;
    count = 0;
    modulus = 22;
  end

  // COUNT INPUT EDGES
  always @(posedge clk) begin
    count = count + 1;
    if (count == modulus) begin
      count = 0;
      modulus = 16 + p;
      #(DELAY_PS) fb = 1'b1;
    end else if (count == modulus / 2) begin
      #(DELAY_PS) fb = 1'b0;
    end
  end

endmodule
