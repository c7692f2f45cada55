// Foreground fill of the sub-zone table by code density on the near-integer channel N + 2^-10.
module subzone_fill #(
  parameter int SWEEPS = 4           // sweeps accumulated after the one that sets the references
) (
  input  logic               clk,
  input  logic               rst_n,
  input  logic               start,
  output logic               busy,
  output logic               done,
  output logic               gain_fail,  // with done: the fill's gain and the window's differ by over 5%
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
  localparam int GUARD = 2;          // codes left out at the start of a sweep
  localparam int LAG   = 3;          // codes that a sweep must pass a code by before it is added
  localparam int SLOTS = 8;

  typedef enum logic [4:0] {
    IDLE, RECIPROCAL, WAIT_SWEEP, REFERENCE, ACCUMULATE, AVERAGE, ARC, SUM, SCALE, SCALE_DIVIDE, OFFSET,
    OFFSET_DIVIDE, ENTRY, GAIN, GAIN_DIVIDE, FINISH
  } state_t;

  state_t state;

  // DIVIDER
  logic        divide_start, divide_busy, divide_done;
  logic [63:0] dividend, divisor, quotient;

  divider #(.WIDTH(64)) divide (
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

  // SWEEP IN THE UNWRAPPED CODE
  // On N + f the FB edge gains f of a period every cycle, so the code falls along a sweep. The sweep
  // runs from one carry to the next, and its place is the negated code, which rises. Codes are
  // never folded into zones before a sweep is cut, so a sweep that crosses the zone boundary is
  // still one run.
  logic signed [13:0] place, first_place, reach, previous_place, commit_place;
  logic               started, previous_ok;
  logic [2:0]         sweep_count;
  logic [5:0]         commit_zone;
  logic signed [31:0] tau, tau_next;           // loop-corrected time since the sweep's first reading
  logic               sweep_start, reading;

  assign place       = -$signed({code[12], code});
  assign sweep_start = valid && carry && (state == REFERENCE || state == ACCUMULATE);
  assign reading     = valid && !carry && !saturated && started;
  assign tau_next    = tau + 32'(weight);

  // CODE WIDTHS
  // Each step is shared equally between the codes of the readings at its two ends, because the
  // loop's own dither moves a reading back and forth across an edge. A code's time is kept in a slot
  // until a reading LAG codes past it and then added to its zone. With two codes of lag, converter
  // noise of 1 ps rms sent a reading ahead often enough to close codes still being crossed, and put
  // 0.25 fine LSB into the table. The first GUARD codes of a sweep and the codes within LAG of its
  // end are crossed only in part and are left out. A code inside the run that never occurs adds a
  // visit of zero width.
  logic signed [27:0] slot [SLOTS];
  logic signed [27:0] half;
  logic               committing;
  logic [2:0]         commit_slot;

  assign half        = weight >>> 1;
  assign committing  = state == ACCUMULATE && started && reach >= commit_place + 14'(LAG);
  assign commit_slot = commit_place[2:0];

  function automatic logic kept(input logic signed [13:0] at, input logic signed [13:0] low, input logic now);
    return at >= low && at < low + 14'(SLOTS) && !(now && at == low);
  endfunction

  logic signed [27:0] added [SLOTS];

  always_comb
    for (int k = 0; k < SLOTS; k++) begin
      added[k] = '0;
      if (reading && previous_ok && previous_place == place) begin
        if (place[2:0] == 3'(k) && kept(place, commit_place, committing)) added[k] = weight;
      end else if (reading) begin
        if (place[2:0] == 3'(k) && kept(place, commit_place, committing)) added[k] = added[k] + half;
        if (previous_ok && previous_place[2:0] == 3'(k) && kept(previous_place, commit_place, committing))
          added[k] = added[k] + half;
      end
    end

  // ZONE WIDTHS
  // Time summed over the code visits of each zone, then divided by the visits.
  logic signed [31:0] widths [ZONES];
  logic [3:0]         visits [ZONES];
  logic [ZONES-1:0]   covered;

  function automatic logic [16:0] reciprocal(input logic [3:0] count);   // 2^16 / count
    case (count)
      4'd1:    return 17'd65536;
      4'd2:    return 17'd32768;
      4'd3:    return 17'd21845;
      4'd4:    return 17'd16384;
      4'd5:    return 17'd13107;
      4'd6:    return 17'd10923;
      4'd7:    return 17'd9362;
      4'd8:    return 17'd8192;
      4'd9:    return 17'd7282;
      4'd10:   return 17'd6554;
      4'd11:   return 17'd5958;
      4'd12:   return 17'd5461;
      4'd13:   return 17'd5041;
      4'd14:   return 17'd4681;
      4'd15:   return 17'd4369;
      default: return 17'd0;
    endcase
  endfunction

  // GAIN BY LEAST SQUARES
  // The slope of the negated code against the loop-corrected time, over whole sweeps, each with its
  // own intercept. x is in 1/16 fine LSB at the present gain, y in codes from the sweep's first.
  // Both sums carry a factor of the sweep's reading count, which only weights the sweeps.
  logic signed [14:0] x;
  logic signed [13:0] y;
  logic [11:0]        count_n, latched_n;
  logic signed [25:0] sum_x, latched_x;
  logic signed [23:0] sum_y, latched_y;
  logic signed [39:0] sum_xx, latched_xx;
  logic signed [39:0] sum_xy, latched_xy;
  logic               latched;
  logic signed [63:0] total_xx, total_xy;
  logic signed [51:0] scaled_xx, scaled_xy;
  logic signed [39:0] x_wide, y_wide;
  logic signed [63:0] n_wide, latched_x_wide, latched_y_wide;

  assign x              = 15'(tau_next >>> 18);
  assign y              = place - first_place;
  assign x_wide         = 40'(x);
  assign y_wide         = 40'(y);
  assign n_wide         = $signed({52'd0, latched_n});
  assign latched_x_wide = 64'(latched_x);
  assign latched_y_wide = 64'(latched_y);
  assign scaled_xx = 52'(total_xx >>> 12);
  assign scaled_xy = 52'(total_xy >>> 12);

  // ENTRIES
  // Over the L zones of the arc from its first zone, with j the rank and c_j = prefix_j + width_j / 2:
  // entry_j = 8 (j + 1/2) - 8 S c_j, less its mean over the arc, in 1/8 fine LSB with 8 more fraction
  // bits. S is fine LSB per unit of time times 2^40: 52 / (sum of widths) where every zone was
  // swept, else 2^-22, the present gain from the window. The least-squares slope is not used there,
  // because over a sweep of about half a ring period it carries the INL's own slope (up to 2% on
  // zones spread by 20%), which the window's 16 reference periods do not. Zones off the arc keep
  // their entries.
  logic [5:0]         walk, rank, arc_start, arc_zones;
  logic               full, found;
  logic signed [33:0] prefix, centre, total;
  logic signed [39:0] centre_sum;
  logic [63:0]        scale;
  logic signed [31:0] offset;
  logic signed [31:0] raw, value;
  logic signed [63:0] scale_product;
  logic [5:0]         walk_before;

  assign walk_before   = walk == 6'd0 ? 6'(ZONES - 1) : walk - 6'd1;
  assign centre        = prefix + 34'(widths[walk] >>> 1);
  assign scale_product = $signed({13'd0, scale[50:0]}) * 64'(centre);
  assign raw           = $signed({15'd0, rank, 3'b100, 8'd0}) - 32'(scale_product >>> 29);
  assign value         = raw + offset + 32'sd128;

  // Mean of the raw entries over the arc: (4 L^2 * 256 - S * sum of centres / 2^29) / L.
  logic signed [63:0] raw_sum, square, scaled_sum;

  assign square     = $signed({52'd0, arc_zones, 6'd0}) * $signed({58'd0, arc_zones}) * 64'sd16;
  assign scaled_sum = ($signed({13'd0, scale[50:0]}) * 64'(centre_sum)) >>> 29;
  assign raw_sum    = square - scaled_sum;

  // The window's count over N.f gave the present gain, and the two must agree within 5%.
  logic [23:0] difference;

  assign difference = {gain_out, 4'd0} > gain ? 24'({gain_out, 4'd0}) - 24'(gain) : 24'(gain) - 24'({gain_out, 4'd0});

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      state          <= IDLE;
      busy           <= 1'b0;
      done           <= 1'b0;
      gain_fail      <= 1'b0;
      write          <= 1'b0;
      index          <= '0;
      entry          <= '0;
      gain_out       <= '0;
      divide_start   <= 1'b0;
      dividend       <= '0;
      divisor        <= '0;
      fine_delay     <= '0;
      fine_used      <= '0;
      per_code       <= '0;
      fine_sum       <= '0;
      mean           <= '0;
      loop_step      <= '0;
      first_place    <= '0;
      reach          <= '0;
      previous_place <= '0;
      commit_place   <= '0;
      commit_zone    <= '0;
      started        <= 1'b0;
      previous_ok    <= 1'b0;
      tau            <= '0;
      count_n        <= '0;
      sum_x          <= '0;
      sum_y          <= '0;
      sum_xx         <= '0;
      sum_xy         <= '0;
      latched        <= 1'b0;
      latched_n      <= '0;
      latched_x      <= '0;
      latched_y      <= '0;
      latched_xx     <= '0;
      latched_xy     <= '0;
      total_xx       <= '0;
      total_xy       <= '0;
      sweep_count    <= '0;
      covered        <= '0;
      walk           <= '0;
      rank           <= '0;
      arc_start      <= '0;
      arc_zones      <= '0;
      full           <= 1'b0;
      found          <= 1'b0;
      prefix         <= '0;
      total          <= '0;
      centre_sum     <= '0;
      scale          <= '0;
      offset         <= '0;
      for (int k = 0; k < SLOTS; k++) slot[k] <= '0;
      for (int k = 0; k < ZONES; k++) begin
        widths[k] <= '0;
        visits[k] <= '0;
      end
    end else begin
      done         <= 1'b0;
      write        <= 1'b0;
      divide_start <= 1'b0;
      fine_delay   <= fine;
      fine_used    <= fine_delay;
      loop_step    <= $signed({1'b0, per_code}) * deviation;

      // SWEEP TRACKING
      if (sweep_start) begin
        tau            <= '0;
        first_place    <= place;
        reach          <= place;
        previous_place <= place;
        commit_place   <= place + 14'(GUARD);
        commit_zone    <= zone >= 6'(GUARD) ? zone - 6'(GUARD) : zone + 6'(ZONES - GUARD);
        started        <= !saturated;
        previous_ok    <= !saturated;
        count_n        <= '0;
        sum_x          <= '0;
        sum_y          <= '0;
        sum_xx         <= '0;
        sum_xy         <= '0;
        for (int k = 0; k < SLOTS; k++) slot[k] <= '0;
      end else if (valid && started) begin
        tau <= tau_next;
        if (reading) begin
          if (place > reach) reach <= place;
          previous_place <= place;
          previous_ok    <= 1'b1;
          count_n <= count_n + 12'd1;
          sum_x   <= sum_x + 26'(x);
          sum_y   <= sum_y + 24'(y);
          sum_xx  <= sum_xx + x_wide * x_wide;
          sum_xy  <= sum_xy + x_wide * y_wide;
        end else
          previous_ok <= 1'b0;
        for (int k = 0; k < SLOTS; k++)
          if (committing && commit_slot == 3'(k)) slot[k] <= '0;
          else                                    slot[k] <= slot[k] + added[k];
      end

      if (committing) begin
        if (visits[commit_zone] != 4'd15) begin
          widths[commit_zone] <= widths[commit_zone] + 32'(slot[commit_slot]);
          visits[commit_zone] <= visits[commit_zone] + 4'd1;
        end
        commit_place <= commit_place + 14'sd1;
        commit_zone  <= commit_zone == 6'd0 ? 6'(ZONES - 1) : commit_zone - 6'd1;
      end

      // SWEEP SUMS FOR THE GAIN
      if (sweep_start && state == ACCUMULATE && started) begin
        latched    <= 1'b1;
        latched_n  <= count_n;
        latched_x  <= sum_x;
        latched_y  <= sum_y;
        latched_xx <= sum_xx;
        latched_xy <= sum_xy;
      end else if (latched) begin
        latched  <= 1'b0;
        total_xx <= total_xx + n_wide * 64'(latched_xx) - latched_x_wide * latched_x_wide;
        total_xy <= total_xy + n_wide * 64'(latched_xy) - latched_x_wide * latched_y_wide;
      end

      case (state)
        IDLE:
          if (start) begin
            busy         <= 1'b1;
            dividend     <= 64'd1 << 32;
            divisor      <= 64'(norm == '0 ? 16'd1 : norm);
            divide_start <= 1'b1;
            state        <= RECIPROCAL;
          end

        RECIPROCAL:
          if (divide_done) begin
            per_code <= quotient > 64'h1FFFFF ? 21'h1FFFFF : 21'(quotient);
            state    <= WAIT_SWEEP;
          end

        WAIT_SWEEP:
          if (valid && carry) begin
            fine_sum <= '0;
            state    <= REFERENCE;
          end

        // REFERENCE SWEEP
        // It sets the mean fine code that the first accumulated sweep refers to.
        REFERENCE:
          if (valid) begin
            if (carry) begin
              mean        <= fine_sum + 18'(fine_used);
              fine_sum    <= '0;
              sweep_count <= '0;
              total_xx    <= '0;
              total_xy    <= '0;
              for (int k = 0; k < ZONES; k++) begin
                widths[k] <= '0;
                visits[k] <= '0;
              end
              state       <= ACCUMULATE;
            end else
              fine_sum <= fine_sum + 18'(fine_used);
          end

        // ACCUMULATED SWEEPS
        // The mean of each sweep serves the next one.
        ACCUMULATE:
          if (valid) begin
            if (carry) begin
              mean        <= fine_sum + 18'(fine_used);
              fine_sum    <= '0;
              sweep_count <= sweep_count + 3'd1;
              if (sweep_count == 3'(SWEEPS - 1)) begin
                started <= 1'b0;
                walk    <= '0;
                total   <= '0;
                state   <= AVERAGE;
              end
            end else
              fine_sum <= fine_sum + 18'(fine_used);
          end

        // MEAN WIDTH A VISIT
        AVERAGE: begin
          covered[walk] <= visits[walk] != 4'd0;
          widths[walk]  <= 32'((64'(widths[walk]) * $signed({47'd0, reciprocal(visits[walk])})) >>> 16);
          walk          <= walk == 6'(ZONES - 1) ? 6'd0 : walk + 6'd1;
          if (walk == 6'(ZONES - 1)) begin
            found <= 1'b0;
            state <= ARC;
          end
        end

        // FIRST ZONE OF THE ARC
        // Where every zone was swept the arc is whole and starts at zone 0. Otherwise it starts at a
        // covered zone whose neighbour below is not.
        ARC:
          if (&covered) begin
            full      <= 1'b1;
            arc_start <= '0;
            walk      <= '0;
            prefix    <= '0;
            rank      <= '0;
            centre_sum <= '0;
            state     <= SUM;
          end else if (covered[walk] && !covered[walk_before]) begin
            full      <= 1'b0;
            arc_start <= walk;
            prefix    <= '0;
            rank      <= '0;
            centre_sum <= '0;
            state     <= SUM;
          end else if (walk == 6'(ZONES - 1)) begin
            // nothing swept: no entry is written
            arc_zones <= '0;
            state     <= GAIN;
          end else
            walk <= walk + 6'd1;

        // SUM OF CENTRES OVER THE ARC
        SUM:
          if (covered[walk] && rank != 6'(ZONES)) begin
            centre_sum <= centre_sum + 40'(centre);
            prefix     <= prefix + 34'(widths[walk]);
            rank       <= rank + 6'd1;
            walk       <= walk == 6'(ZONES - 1) ? 6'd0 : walk + 6'd1;
          end else begin
            arc_zones <= rank;
            total     <= prefix;
            state     <= SCALE;
          end

        SCALE: begin
          dividend     <= full ? 64'(ZONES) << 40 : 64'd1 << 18;
          divisor      <= !full ? 64'd1 : total > 0 ? 64'(total) : 64'd1;
          divide_start <= 1'b1;
          state        <= SCALE_DIVIDE;
        end

        SCALE_DIVIDE:
          if (divide_done) begin
            scale <= quotient;
            state <= OFFSET;
          end

        OFFSET: begin
          offset       <= raw_sum[63] ? 32'sd1 : -32'sd1;      // sign, the magnitude follows
          dividend     <= raw_sum[63] ? 64'(-raw_sum) : 64'(raw_sum);
          divisor      <= 64'(arc_zones);
          divide_start <= 1'b1;
          state        <= OFFSET_DIVIDE;
        end

        OFFSET_DIVIDE:
          if (divide_done) begin
            offset <= offset[31] ? -32'(quotient) : 32'(quotient);
            walk   <= arc_start;
            prefix <= '0;
            rank   <= '0;
            state  <= ENTRY;
          end

        ENTRY:
          if (rank == arc_zones) state <= GAIN;
          else begin
            write  <= 1'b1;
            index  <= walk;
            entry  <= (value >>> 8) > 32'sd127 ? 8'sd127 : (value >>> 8) < -32'sd127 ? -8'sd127 : 8'(value >>> 8);
            prefix <= prefix + 34'(widths[walk]);
            rank   <= rank + 6'd1;
            walk   <= walk == 6'(ZONES - 1) ? 6'd0 : walk + 6'd1;
          end

        // GAIN FROM THE SLOPE
        // gain_out = gain * (x per 1/16 LSB against y) / 16, with 8 fraction bits against 12.
        GAIN: begin
          dividend     <= scaled_xy > 0 ? 64'(scaled_xy) * 64'(gain) : 64'd0;
          divisor      <= scaled_xx > 0 ? 64'(scaled_xx) : 64'd1;
          divide_start <= 1'b1;
          state        <= GAIN_DIVIDE;
        end

        GAIN_DIVIDE:
          if (divide_done) begin
            gain_out <= quotient > 64'hFFFF ? 16'hFFFF : 16'(quotient);
            state    <= FINISH;
          end

        FINISH: begin
          gain_fail <= 32'(difference) * 32'd20 > 32'(gain) || scaled_xy <= 0;
          busy      <= 1'b0;
          done      <= 1'b1;
          state     <= IDLE;
        end

        default: state <= IDLE;
      endcase
    end

endmodule
