// Foreground fill of the sub-zone table by code density on the near-integer channel N + 2^-10.
module subzone_fill #(
  parameter int SWEEPS = 4           // sweeps accumulated after the one that sets the references
) (
  input  logic               clk,
  input  logic               rst_n,
  input  logic               start,
  output logic               busy,
  output logic               done,
  input  logic               valid,      // converter word of a closed-loop REF edge this cycle
  input  logic signed [12:0] code,
  input  logic [5:0]         zone,
  input  logic               saturated,
  input  logic               carry,      // first-stage carry that belongs to this word
  input  logic [7:0]         fine,
  input  logic [19:0]        gain,       // fine LSB per UI, 12 fraction bits
  input  logic [15:0]        norm,       // fine codes per fine LSB, 10 fraction bits
  output logic               write,
  output logic [5:0]         index,
  output logic signed [7:0]  entry,      // 1/8 fine LSB
  output logic [15:0]        gain_out    // fine LSB per UI, 8 fraction bits
);

  localparam int ZONES = 52;

  typedef enum logic [3:0] {
    IDLE, RECIPROCAL, WAIT_SWEEP, REFERENCE, ACCUMULATE, PREFIX, ENTRY, ENTRY_SUM, ENTRY_START, ENTRY_DIVIDE, GAIN,
    GAIN_DIVIDE, FINISH
  } state_t;

  state_t state;

  // DIVIDER
  logic        divide_start, divide_busy, divide_done;
  logic [47:0] dividend, divisor, quotient;

  divider #(.WIDTH(48)) divide (
    .clk      (clk),
    .rst_n    (rst_n),
    .start    (divide_start),
    .dividend (dividend),
    .divisor  (divisor),
    .busy     (divide_busy),
    .done     (divide_done),
    .quotient (quotient)
  );

  // LOOP PHASE
  // The fine code set two edges before a word moved the oscillator over the cycle that ends in that
  // word's window. Each reading advances the sweep by the ramp (gain / 1024 fine LSB) plus that
  // code's deviation from the previous sweep's mean times the fine step (1 / NORM fine LSB a cycle).
  // Weights are in 2^-22 fine LSB.
  logic [7:0]         fine_delay, fine_used;
  logic [20:0]        per_code;                // 2^32 / NORM
  logic [17:0]        fine_sum, mean;          // mean with 10 fraction bits
  logic signed [19:0] deviation;
  logic signed [41:0] loop_step;              // registered
  logic signed [27:0] weight;

  // The product is formed a cycle ahead from the code that becomes fine_used on the next edge.
  assign deviation = $signed({2'b00, fine_delay, 10'd0}) - $signed({2'b00, mean});
  assign weight    = 28'($signed({8'd0, gain}) + (loop_step >>> 10));

  // CODE WINDOW
  // Only codes in [window_low, window_low + 52) count, so every zone is crossed exactly once a sweep
  // and the rest of the oscillator period beyond half a ring period drops out.
  logic signed [12:0] code_low, code_high, window_low;
  logic               in_window;

  assign in_window = valid && !saturated && !carry && code >= window_low && code < window_low + 13'sd52;

  // ACCUMULATORS
  // Each step is shared equally between the zones of the readings at its two ends. The loop's own
  // dither moves a reading back and forth across a zone edge, and a step booked whole to the later
  // reading would move time from one zone to the other on every swing.
  logic signed [27:0] widths [ZONES];
  logic signed [27:0] half;
  logic [5:0]         zone_before;
  logic               before_in_window;

  assign half = weight >>> 1;

  logic signed [33:0] total, prefix;
  logic signed [39:0] prefix_sum;
  logic [2:0]         sweep;
  logic [5:0]         step, zone_at;
  logic [12:0]        zone_base;               // window_low mod 52, reduced a step a cycle

  // VISITED ZONES
  // Where half a ring period is longer than the oscillator period (the converter at ss), one sweep
  // crosses only part of the window. Only zones crossed whole count, that is zones visited with both
  // neighbours visited, and the others keep their entries. A zone is visited when its time exceeds
  // 1/256 of the total, about a fifth of a mean zone.
  logic [5:0]         zone_before_at, zone_after_at;
  logic               counted;
  logic [5:0]         zones, rank;             // zones counted, and counted zones passed in the entry walk
  logic signed [33:0] counted_total;

  function automatic logic visited(input logic signed [27:0] width, input logic signed [33:0] sum);
    return 34'(width) > (sum >>> 8);
  endfunction

  assign zone_before_at = zone_at == 6'd0 ? 6'(ZONES - 1) : zone_at - 6'd1;
  assign zone_after_at  = zone_at == 6'(ZONES - 1) ? 6'd0 : zone_at + 6'd1;
  assign counted        = visited(widths[zone_before_at], total) && visited(widths[zone_at], total)
                       && visited(widths[zone_after_at], total);

  // ENTRY
  // Over the C counted zones, with j the rank of a zone among them and sums over counted zones only:
  // entry_j = 8 (j + 1) - 4 C - (4 C (2 prefix_j + width_j) - 8 sum of prefixes) / total.
  // With every zone counted this is 8 (i - 25) - (416 prefix_i + 208 width_i - 8 sum of prefixes) / total.
  logic signed [47:0] numerator, partial;     // registered
  logic signed [15:0] ideal, value;

  assign ideal = 16'(32'sd8 * ($signed({26'd0, rank}) + 32'sd1) - 32'sd4 * $signed({26'd0, zones}));
  assign value = numerator[47] ? ideal + 16'(quotient) : ideal - 16'(quotient);

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      state        <= IDLE;
      busy         <= 1'b0;
      done         <= 1'b0;
      write        <= 1'b0;
      index        <= '0;
      entry        <= '0;
      gain_out     <= '0;
      divide_start <= 1'b0;
      dividend     <= '0;
      divisor      <= '0;
      fine_delay   <= '0;
      fine_used    <= '0;
      per_code     <= '0;
      fine_sum     <= '0;
      mean         <= '0;
      code_low     <= '0;
      code_high    <= '0;
      window_low   <= '0;
      total        <= '0;
      prefix       <= '0;
      prefix_sum   <= '0;
      sweep        <= '0;
      step         <= '0;
      zone_at      <= '0;
      zone_base    <= '0;
      loop_step    <= '0;
      numerator    <= '0;
      partial      <= '0;
      zones        <= '0;
      rank         <= '0;
      counted_total <= '0;
      zone_before      <= '0;
      before_in_window <= 1'b0;
      for (int k = 0; k < ZONES; k++) widths[k] <= '0;
    end else begin
      done         <= 1'b0;
      write        <= 1'b0;
      divide_start <= 1'b0;
      fine_delay   <= fine;
      fine_used    <= fine_delay;
      loop_step    <= $signed({1'b0, per_code}) * deviation;
      if (zone_base >= 13'(ZONES)) zone_base <= zone_base - 13'(ZONES);
      if (valid) begin
        zone_before      <= zone;
        before_in_window <= in_window;
      end

      case (state)
        IDLE:
          if (start) begin
            busy         <= 1'b1;
            dividend     <= 48'd1 << 32;
            divisor      <= 48'(norm == '0 ? 16'd1 : norm);
            divide_start <= 1'b1;
            state        <= RECIPROCAL;
          end

        RECIPROCAL:
          if (divide_done) begin
            per_code <= quotient > 48'h1FFFFF ? 21'h1FFFFF : 21'(quotient);
            state    <= WAIT_SWEEP;
          end

        WAIT_SWEEP:
          if (valid && carry) begin
            fine_sum  <= '0;
            code_low  <= 13'sd4095;
            code_high <= -13'sd4095;
            state     <= REFERENCE;
          end

        // REFERENCE SWEEP
        REFERENCE:
          if (valid) begin
            if (carry) begin
              mean       <= fine_sum + 18'(fine_used);
              fine_sum   <= '0;
              window_low <= 13'((14'(code_low) + 14'(code_high)) >>> 1) - 13'sd26;
              zone_base  <= 13'((14'(code_low) + 14'(code_high)) >>> 1) - 13'sd26;
              sweep      <= '0;
              total      <= '0;
              for (int k = 0; k < ZONES; k++) widths[k] <= '0;
              state      <= ACCUMULATE;
            end else begin
              fine_sum <= fine_sum + 18'(fine_used);
              if (!saturated && code < code_low)  code_low  <= code;
              if (!saturated && code > code_high) code_high <= code;
            end
          end

        // ACCUMULATED SWEEPS
        // The mean of each sweep serves the next one.
        ACCUMULATE:
          if (valid) begin
            if (carry) begin
              mean     <= fine_sum + 18'(fine_used);
              fine_sum <= '0;
              sweep    <= sweep + 3'd1;
              if (sweep == 3'(SWEEPS - 1)) begin
                step          <= '0;
                zone_at       <= 6'(zone_base);
                prefix        <= '0;
                prefix_sum    <= '0;
                zones         <= '0;
                counted_total <= '0;
                state         <= PREFIX;
              end
            end else begin
              fine_sum <= fine_sum + 18'(fine_used);
              if (in_window && before_in_window && zone == zone_before)
                widths[zone] <= widths[zone] + weight;
              else begin
                if (in_window)        widths[zone]        <= widths[zone] + half;
                if (before_in_window) widths[zone_before] <= widths[zone_before] + half;
              end
              total <= total + (in_window ? 34'(half) : 34'sd0) + (before_in_window ? 34'(half) : 34'sd0);
            end
          end

        // SUM OF PREFIXES
        PREFIX: begin
          if (counted) begin
            prefix_sum    <= prefix_sum + 40'(prefix);
            prefix        <= prefix + 34'(widths[zone_at]);
            counted_total <= counted_total + 34'(widths[zone_at]);
            zones         <= zones + 6'd1;
          end
          zone_at <= zone_after_at;
          if (step == 6'(ZONES - 1)) begin
            step    <= '0;
            zone_at <= 6'(zone_base);
            prefix  <= '0;
            rank    <= '0;
            state   <= ENTRY;
          end else
            step <= step + 6'd1;
        end

        // The numerator is built over three cycles to keep each path to one adder. A zone that is
        // not counted is passed over in one cycle and its entry is not written.
        ENTRY:
          if (counted) begin
            partial <= $signed({40'd0, zones, 2'b00}) * (48'sd2 * 48'(prefix) + 48'(widths[zone_at]));
            state   <= ENTRY_SUM;
          end else begin
            zone_at <= zone_after_at;
            step    <= step + 6'd1;
            if (step == 6'(ZONES - 1)) state <= GAIN;
          end

        ENTRY_SUM: begin
          numerator <= partial - 48'sd8 * 48'(prefix_sum);
          state     <= ENTRY_START;
        end

        ENTRY_START: begin
          dividend     <= 48'(numerator[47] ? -numerator : numerator) + 48'(counted_total >>> 1);
          divisor      <= 48'(counted_total <= 0 ? 34'sd1 : counted_total);
          divide_start <= 1'b1;
          state        <= ENTRY_DIVIDE;
        end

        ENTRY_DIVIDE:
          if (divide_done) begin
            write  <= 1'b1;
            index  <= zone_at;
            entry  <= value > 16'sd127 ? 8'sd127 : value < -16'sd127 ? -8'sd127 : 8'(value);
            prefix  <= prefix + 34'(widths[zone_at]);
            rank    <= rank + 6'd1;
            zone_at <= zone_after_at;
            if (step == 6'(ZONES - 1))
              state <= GAIN;
            else begin
              step  <= step + 6'd1;
              state <= ENTRY;
            end
          end

        // GAIN FROM THE SPAN
        // Each counted zone is one fine LSB, so the gain is C * 4 sweeps over the weights that
        // crossed the counted zones, in units of the present gain.
        GAIN: begin
          dividend     <= (48'(gain) * 48'(zones) * 48'(SWEEPS)) << 14;
          divisor      <= 48'(counted_total >>> 4);
          divide_start <= 1'b1;
          state        <= GAIN_DIVIDE;
        end

        GAIN_DIVIDE:
          if (divide_done) begin
            gain_out <= quotient > 48'hFFFF ? 16'hFFFF : 16'(quotient);
            state    <= FINISH;
          end

        FINISH: begin
          busy  <= 1'b0;
          done  <= 1'b1;
          state <= IDLE;
        end

        default: state <= IDLE;
      endcase
    end

endmodule
