// Sequential unsigned divider, one quotient bit a cycle.
module divider #(
  parameter int WIDTH         = 48,
  parameter int DIVISOR_WIDTH = WIDTH
) (
  input  logic                     clk,
  input  logic                     rst_n,
  input  logic                     start,
  input  logic                     half,       // with start: the quotient needs only its low half
  input  logic [WIDTH-1:0]         dividend,
  input  logic [DIVISOR_WIDTH-1:0] divisor,
  output logic                     busy,
  output logic                     done,       // one cycle, with the quotient valid
  output logic [WIDTH-1:0]         quotient    // all ones for a zero divisor
);

  localparam int HALF       = WIDTH / 2;
  localparam int COUNT_BITS = $clog2(WIDTH + 1);

  // The remainder stays below the divisor, so it needs only the divisor's width.
  logic [DIVISOR_WIDTH-1:0] remainder, divisor_q;
  logic [COUNT_BITS-1:0]    count;
  logic [DIVISOR_WIDTH:0]   trial;
  logic                     high_fits;

  assign trial     = {remainder, quotient[WIDTH-1]} - {1'b0, divisor_q};
  assign high_fits = (WIDTH - HALF)'(dividend >> HALF) < divisor;

  // HALF DIVISION
  // Where the high half of the dividend lies below the divisor, the high half of the quotient is zero
  // and that half is the remainder after HALF steps, so the division starts there. A quotient that
  // would not fit reads all ones at once, as a zero divisor does.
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
      if (start && half && !high_fits) begin
        quotient <= '1;
        busy     <= 1'b0;
        done     <= 1'b1;
      end else if (start && half) begin
        remainder <= DIVISOR_WIDTH'(dividend >> HALF);
        divisor_q <= divisor;
        quotient  <= dividend << (WIDTH - HALF);
        count     <= COUNT_BITS'(HALF);
        busy      <= 1'b1;
      end else if (start) begin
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
