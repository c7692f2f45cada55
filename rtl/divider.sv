// Sequential unsigned divider, one quotient bit a cycle.
module divider #(
  parameter int WIDTH         = 48,
  parameter int DIVISOR_WIDTH = WIDTH
) (
  input  logic                     clk,
  input  logic                     rst_n,
  input  logic                     start,
  input  logic [WIDTH-1:0]         dividend,
  input  logic [DIVISOR_WIDTH-1:0] divisor,
  output logic                     busy,
  output logic                     done,       // one cycle, with the quotient valid
  output logic [WIDTH-1:0]         quotient    // all ones for a zero divisor
);

  localparam int COUNT_BITS = $clog2(WIDTH + 1);

  // The remainder stays below the divisor, so it needs only the divisor's width.
  logic [DIVISOR_WIDTH-1:0] remainder, divisor_q;
  logic [COUNT_BITS-1:0]    count;
  logic [DIVISOR_WIDTH:0]   trial;

  assign trial = {remainder, quotient[WIDTH-1]} - {1'b0, divisor_q};

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      remainder <= '0;
      divisor_q <= '0;
      quotient  <= '0;
      count     <= '0;
      busy      <= 1'b0;
      done      <= 1'b0;
    end else begin
      done <= 1'b0;
      if (start) begin
        remainder <= '0;
        divisor_q <= divisor;
        quotient  <= dividend;
        count     <= COUNT_BITS'(WIDTH);
        busy      <= 1'b1;
      end else if (busy) begin
        if (!trial[DIVISOR_WIDTH]) begin
          remainder <= trial[DIVISOR_WIDTH-1:0];
          quotient  <= {quotient[WIDTH-2:0], 1'b1};
        end else begin
          remainder <= {remainder[DIVISOR_WIDTH-2:0], quotient[WIDTH-1]};
          quotient  <= {quotient[WIDTH-2:0], 1'b0};
        end
        count <= count - 1'b1;
        if (count == 1) begin
          busy <= 1'b0;
          done <= 1'b1;
        end
      end
    end

endmodule
