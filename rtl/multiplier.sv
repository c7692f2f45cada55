// Sequential signed multiplier, radix-4 Booth, two multiplier bits a cycle.
module multiplier #(
  parameter int A_WIDTH = 38,
  parameter int B_WIDTH = 26        // even
) (
  input  logic                              clk,
  input  logic                              rst_n,
  input  logic                              start,
  input  logic signed [A_WIDTH-1:0]         a,
  input  logic signed [B_WIDTH-1:0]         b,
  output logic                              busy,
  output logic                              done,      // one cycle, with the product valid
  output logic signed [A_WIDTH+B_WIDTH-1:0] product    // held until the next start
);

  localparam int STEPS      = B_WIDTH / 2;
  localparam int COUNT_BITS = $clog2(STEPS + 1);

  logic signed [A_WIDTH-1:0] multiplicand;
  logic signed [A_WIDTH+1:0] high;
  logic [B_WIDTH-1:0]        low;
  logic                      below;          // multiplier bit under the pair in low[1:0]
  logic [COUNT_BITS-1:0]     count;

  // BOOTH DIGIT
  logic signed [A_WIDTH+1:0] partial;
  logic signed [A_WIDTH+2:0] sum;

  always_comb
    case ({low[1:0], below})
      3'b001, 3'b010: partial = (A_WIDTH+2)'(multiplicand);
      3'b011:         partial = (A_WIDTH+2)'(multiplicand) <<< 1;
      3'b100:         partial = -((A_WIDTH+2)'(multiplicand) <<< 1);
      3'b101, 3'b110: partial = -(A_WIDTH+2)'(multiplicand);
      default:        partial = '0;
    endcase

  assign sum     = (A_WIDTH+3)'(high) + (A_WIDTH+3)'(partial);
  assign product = {high[A_WIDTH-1:0], low};

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      multiplicand <= '0;
      high         <= '0;
      low          <= '0;
      below        <= 1'b0;
      count        <= '0;
      busy         <= 1'b0;
      done         <= 1'b0;
    end else begin
      done <= 1'b0;
      if (start) begin
        multiplicand <= a;
        high         <= '0;
        low          <= b;
        below        <= 1'b0;
        count        <= COUNT_BITS'(STEPS);
        busy         <= 1'b1;
      end else if (busy) begin
        high  <= (A_WIDTH+2)'(sum >>> 2);
        low   <= {sum[1:0], low[B_WIDTH-1:2]};
        below <= low[1];
        count <= count - 1'b1;
        if (count == 1) begin
          busy <= 1'b0;
          done <= 1'b1;
        end
      end
    end

endmodule
