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
  output logic [15:0]        gain_out,   // fine LSB per UI, 8 fraction bits

  // ZONE STORE, held by the fill while it is busy
  output logic [5:0]         store_address,
  input  logic [23:0]        store_read,
  output logic               store_write,
  output logic [23:0]        store_data,
  output logic               store_clear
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

  // SHARED DIVIDER AND MULTIPLIER
  // Every product and quotient that the fill forms once a sweep or once a zone goes through these two.
  // The fill has thousands of cycles to spare, and the multiplier takes 14 cycles a product.
  logic               divide_start, divide_done;
  logic [47:0]        dividend, quotient;
  logic [35:0]        divisor;
  logic               multiply_start, multiply_done, multiplying, product_ready;
  logic signed [37:0] multiplicand;
  logic signed [25:0] multiplier_value;
  logic signed [63:0] product;

  divider #(.WIDTH(48), .DIVISOR_WIDTH(36)) divide (
    .clk      (clk),
    .rst_n    (rst_n),
    .half     (1'b0),
    .start    (divide_start),
    .dividend (dividend),
    .divisor  (divisor),
    .busy     (),
    .done     (divide_done),
    .quotient (quotient)
  );

  multiplier #(.A_WIDTH(38), .B_WIDTH(26)) multiply (
    .clk     (clk),
    .rst_n   (rst_n),
    .start   (multiply_start),
    .a       (multiplicand),
    .b       (multiplier_value),
    .busy    (),
    .done    (multiply_done),
    .product (product)
  );

  // LOOP PHASE
  // The fine code set two edges before a word moved the oscillator over the cycle that ends in that
  // word's window. Each reading advances the sweep by the ramp (gain / 1024 fine LSB) plus that
  // code's deviation from the previous sweep's mean times the fine step (1 / NORM fine LSB a cycle).
  // Weights are in 2^-22 fine LSB. With per_code = 2^32 / NORM the loop term is
  // per_code * fine - per_code * mean / 1024, and per_code * mean is summed over the sweep from the
  // same per-code products, so the deviation needs no multiplier of its own.
  logic [7:0]         fine_delay;
  logic [20:0]        per_code;                // 2^32 / NORM
  logic [28:0]        code_step;               // per_code * fine of the previous edge, registered
  logic [38:0]        code_sum, mean_sum;      // per_code * the fine codes of this and the last sweep
  logic signed [29:0] mean_step;               // -mean_sum / 1024, a cycle later
  logic signed [27:0] weight;

  assign weight = 28'($signed({12'd0, gain}) + $signed({3'd0, code_step}) + 32'(mean_step));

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
  // visit of zero width. At most two slots take time in a cycle, the reading's and the one before.
  logic signed [27:0] slot [SLOTS];
  logic signed [27:0] half, here_time, before_time;
  logic               committing, same_code, here_kept, before_kept;
  logic [2:0]         commit_slot, here_slot, before_slot;

  assign half        = weight >>> 1;
  assign committing  = state == ACCUMULATE && started && reach >= commit_place + 14'(LAG);
  assign commit_slot = commit_place[2:0];
  assign here_slot   = place[2:0];
  assign before_slot = previous_place[2:0];

  function automatic logic kept(input logic signed [13:0] at, input logic signed [13:0] low, input logic now);
    return at >= low && at < low + 14'(SLOTS) && !(now && at == low);
  endfunction

  assign same_code   = previous_ok && previous_place == place;
  assign here_kept   = reading && kept(place, commit_place, committing);
  assign before_kept = reading && !same_code && previous_ok && kept(previous_place, commit_place, committing);
  assign here_time   = slot[here_slot] + (same_code ? weight : half);
  assign before_time = slot[before_slot] + half;

  // ZONE WIDTHS
  // Time summed over the code visits of each zone, then divided by the visits. One zone is read and
  // written a cycle: the commit while sweeps are accumulated, the walk afterwards. The zone store
  // keeps each zone's visits above its width in 2^-10 fine LSB, each visit and each mean rounded to
  // it, and the width is read back in 2^-22. Which zones were visited is kept beside it.
  logic [ZONES-1:0]   covered;
  logic [5:0]         walk, at;
  logic signed [19:0] width_stored, width_data;
  logic signed [31:0] width_at;
  logic [3:0]         visits_at;
  logic               width_write, widths_clear;

  assign at           = state == ACCUMULATE ? commit_zone : walk;
  assign width_stored = store_read[19:0];
  assign width_at     = {width_stored, 12'd0};
  assign visits_at    = store_read[23:20];
  assign width_write  = (committing && visits_at != 4'd15) || (state == AVERAGE && product_ready);
  assign width_data   = state == ACCUMULATE ? width_stored + 20'((slot[commit_slot] + 28'sd2048) >>> 12)
                                            : 20'((product + 64'sd134217728) >>> 28);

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
  // Both sums carry a factor of the sweep's reading count, which only weights the sweeps. A sweep
  // spans one oscillator period, at most 150 fine LSB, so x is held to 14 bits and y to 10.
  logic signed [13:0] x;
  logic signed [9:0]  y;
  logic [11:0]        count_n, latched_n;
  logic signed [24:0] sum_x, latched_x;
  logic signed [20:0] sum_y, latched_y;
  logic signed [37:0] sum_xx, latched_xx;
  logic signed [33:0] sum_xy, latched_xy;
  logic               latched;
  logic [2:0]         sum_step, sum_next;      // product of the sweep sums under way (0 for none), and the next
  logic               summing;
  logic signed [47:0] total_xx, total_xy, total_now;
  logic signed [35:0] scaled_xx, scaled_xy;

  assign x         = 14'(tau_next >>> 18);
  assign y         = 10'(place - first_place);
  // x squared from rows of its magnitude, about half the partial products of a multiplier
  function automatic logic [27:0] squared(input logic signed [13:0] value);
    logic [13:0] magnitude;
    logic [27:0] result;
    magnitude = value[13] ? 14'(-value) : 14'(value);
    result    = '0;
    for (int i = 0; i < 14; i++)
      if (magnitude[i]) result = result + ((28'(1) << (2 * i)) | ((28'(magnitude) >> (i + 1)) << (2 * i + 2)));
    return result;
  endfunction

  assign summing   = latched || sum_step != 3'd0;
  assign sum_next  = latched ? 3'd1 : sum_step + 3'd1;
  assign total_now = sum_step >= 3'd3 ? total_xy : total_xx;
  assign scaled_xx = 36'(total_xx >>> 12);
  assign scaled_xy = 36'(total_xy >>> 12);

  // ENTRIES
  // Over the L zones of the arc from its first zone, with j the rank and c_j = prefix_j + width_j / 2:
  // entry_j = 8 (j + 1/2) - 8 S c_j, less its mean over the arc, in 1/8 fine LSB with 8 more fraction
  // bits. S is fine LSB per unit of time times 2^40: 52 / (sum of widths) where every zone was
  // swept, else 2^-22, the present gain from the window. The least-squares slope is not used there,
  // because over a sweep of about half a ring period it carries the INL's own slope (up to 2% on
  // zones spread by 20%), which the window's 16 reference periods do not. Zones off the arc keep
  // their entries. S is about 2^18, and is held to 24 bits.
  logic [5:0]         rank, arc_start, arc_zones;
  logic               full;
  logic signed [31:0] prefix, centre, total;
  logic signed [37:0] centre_sum;
  logic [23:0]        scale;
  logic [11:0]        square;                  // L^2
  logic signed [31:0] offset;
  logic signed [31:0] raw, value;
  logic signed [39:0] raw_sum;
  logic [5:0]         walk_before;

  assign walk_before = walk == 6'd0 ? 6'(ZONES - 1) : walk - 6'd1;
  assign centre      = prefix + 32'(width_at >>> 1);
  assign raw         = $signed({15'd0, rank, 3'b100, 8'd0}) - 32'(product >>> 29);
  assign value       = raw + offset + 32'sd128;

  // Mean of the raw entries over the arc: (4 L^2 * 256 - S * sum of centres / 2^29) / L.
  assign raw_sum = $signed({18'd0, square, 10'd0}) - 40'(product >>> 29);

  // The window's count over N.f gave the present gain, and the two must agree within 5%.
  logic [23:0] difference;

  assign difference = {gain_out, 4'd0} > gain ? 24'({gain_out, 4'd0}) - 24'(gain) : 24'(gain) - 24'({gain_out, 4'd0});

  // OPERANDS
  always_comb begin
    divide_start = 1'b0;
    dividend     = '0;
    divisor      = 36'd1;
    case (state)
      IDLE: begin
        divide_start = start;
        dividend     = 48'd1 << 32;
        divisor      = 36'(norm == '0 ? 16'd1 : norm);
      end
      SCALE: begin
        divide_start = 1'b1;
        dividend     = full ? 48'(ZONES) << 40 : 48'd1 << 18;
        divisor      = !full ? 36'd1 : total > 0 ? 36'(total) : 36'd1;
      end
      OFFSET: begin
        divide_start = product_ready;
        dividend     = raw_sum[39] ? 48'(-raw_sum) : 48'(raw_sum);
        divisor      = 36'(arc_zones);
      end
      GAIN: begin
        divide_start = product_ready;
        dividend     = product[47:0];
        divisor      = scaled_xx > 0 ? scaled_xx : 36'd1;
      end
      default: ;
    endcase
  end

  always_comb begin
    multiplicand     = '0;
    multiplier_value = '0;
    if (summing)
      case (sum_next)
        3'd1: begin multiplicand = 38'(latched_xx); multiplier_value = 26'(latched_n); end
        3'd2: begin multiplicand = 38'(latched_x);  multiplier_value = 26'(latched_x); end
        3'd3: begin multiplicand = 38'(latched_xy); multiplier_value = 26'(latched_n); end
        default: begin multiplicand = 38'(latched_x); multiplier_value = 26'(latched_y); end
      endcase
    else
      case (state)
        AVERAGE: begin multiplicand = 38'(width_at);   multiplier_value = 26'(reciprocal(visits_at)); end
        OFFSET:  begin multiplicand = 38'(centre_sum); multiplier_value = 26'(scale); end
        ENTRY:   begin multiplicand = 38'(centre);     multiplier_value = 26'(scale); end
        default: begin multiplicand = scaled_xy > 0 ? 38'(scaled_xy) : 38'd0; multiplier_value = 26'(gain); end
      endcase
  end

  assign product_ready  = multiplying && multiply_done;
  assign multiply_start = (latched || (sum_step != 3'd0 && sum_step != 3'd4 && multiply_done))
                       || (!summing && !multiplying && (state == AVERAGE || state == OFFSET || state == GAIN
                                                        || (state == ENTRY && rank != arc_zones)));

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
      multiplying    <= 1'b0;
      fine_delay     <= '0;
      per_code       <= '0;
      code_step      <= '0;
      code_sum       <= '0;
      mean_sum       <= '0;
      mean_step      <= '0;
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
      sum_step       <= '0;
      total_xx       <= '0;
      total_xy       <= '0;
      sweep_count    <= '0;
      walk           <= '0;
      rank           <= '0;
      arc_start      <= '0;
      arc_zones      <= '0;
      full           <= 1'b0;
      prefix         <= '0;
      total          <= '0;
      centre_sum     <= '0;
      scale          <= '0;
      square         <= '0;
      offset         <= '0;
      for (int k = 0; k < SLOTS; k++) slot[k] <= '0;
    end else begin
      done       <= 1'b0;
      write      <= 1'b0;
      fine_delay <= fine;
      code_step  <= per_code * fine_delay;
      mean_step  <= 30'(-$signed({1'b0, mean_sum}) >>> 10);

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
          sum_x   <= sum_x + 25'(x);
          sum_y   <= sum_y + 21'(y);
          sum_xx  <= sum_xx + 38'(squared(x));
          sum_xy  <= sum_xy + 34'(x * y);
        end else
          previous_ok <= 1'b0;
        for (int k = 0; k < SLOTS; k++)
          if (committing && commit_slot == 3'(k)) slot[k] <= '0;
          else if (here_kept && here_slot == 3'(k)) slot[k] <= here_time;
          else if (before_kept && before_slot == 3'(k)) slot[k] <= before_time;
      end

      if (committing) begin
        commit_place <= commit_place + 14'sd1;
        commit_zone  <= commit_zone == 6'd0 ? 6'(ZONES - 1) : commit_zone - 6'd1;
      end

      // SWEEP SUMS FOR THE GAIN
      // total_xx gains n Sxx - Sx Sx and total_xy gains n Sxy - Sx Sy, one product at a time.
      latched <= 1'b0;
      if (sweep_start && state == ACCUMULATE && started) begin
        latched    <= 1'b1;
        latched_n  <= count_n;
        latched_x  <= sum_x;
        latched_y  <= sum_y;
        latched_xx <= sum_xx;
        latched_xy <= sum_xy;
      end
      if (latched)
        sum_step <= 3'd1;
      else if (sum_step != 3'd0 && multiply_done) begin
        if (sum_step >= 3'd3) total_xy <= sum_step[0] ? total_now + product[47:0] : total_now - product[47:0];
        else             total_xx <= sum_step[0] ? total_now + product[47:0] : total_now - product[47:0];
        sum_step <= sum_step == 3'd4 ? 3'd0 : sum_step + 3'd1;
      end

      if (multiply_start && !summing) multiplying <= 1'b1;
      else if (multiply_done)         multiplying <= 1'b0;

      case (state)
        IDLE:
          if (start) begin
            busy  <= 1'b1;
            state <= RECIPROCAL;
          end

        RECIPROCAL:
          if (divide_done) begin
            per_code <= quotient > 48'h1FFFFF ? 21'h1FFFFF : 21'(quotient);
            state    <= WAIT_SWEEP;
          end

        WAIT_SWEEP:
          if (valid && carry) begin
            code_sum <= '0;
            state    <= REFERENCE;
          end

        // REFERENCE SWEEP
        // It sets the mean fine code that the first accumulated sweep refers to.
        REFERENCE:
          if (valid) begin
            if (carry) begin
              mean_sum    <= code_sum + 39'(code_step);
              code_sum    <= '0;
              sweep_count <= '0;
              total_xx    <= '0;
              total_xy    <= '0;
              state       <= ACCUMULATE;
            end else
              code_sum <= code_sum + 39'(code_step);
          end

        // ACCUMULATED SWEEPS
        // The mean of each sweep serves the next one.
        ACCUMULATE:
          if (valid) begin
            if (carry) begin
              mean_sum    <= code_sum + 39'(code_step);
              code_sum    <= '0;
              sweep_count <= sweep_count + 3'd1;
              if (sweep_count == 3'(SWEEPS - 1)) begin
                started <= 1'b0;
                walk    <= '0;
                total   <= '0;
                state   <= AVERAGE;
              end
            end else
              code_sum <= code_sum + 39'(code_step);
          end

        // MEAN WIDTH A VISIT
        // It waits for the last sweep's sums, which share the multiplier.
        AVERAGE:
          if (product_ready) begin
            walk <= walk == 6'(ZONES - 1) ? 6'd0 : walk + 6'd1;
            if (walk == 6'(ZONES - 1)) state <= ARC;
          end

        // FIRST ZONE OF THE ARC
        // Where every zone was swept the arc is whole and starts at zone 0. Otherwise it starts at a
        // covered zone whose neighbour below is not.
        ARC:
          if (&covered) begin
            full       <= 1'b1;
            arc_start  <= '0;
            walk       <= '0;
            prefix     <= '0;
            rank       <= '0;
            square     <= '0;
            centre_sum <= '0;
            state      <= SUM;
          end else if (covered[walk] && !covered[walk_before]) begin
            full       <= 1'b0;
            arc_start  <= walk;
            prefix     <= '0;
            rank       <= '0;
            square     <= '0;
            centre_sum <= '0;
            state      <= SUM;
          end else if (walk == 6'(ZONES - 1)) begin
            // nothing swept: no entry is written
            arc_zones <= '0;
            state     <= GAIN;
          end else
            walk <= walk + 6'd1;

        // SUM OF CENTRES OVER THE ARC
        SUM:
          if (covered[walk] && rank != 6'(ZONES)) begin
            centre_sum <= centre_sum + 38'(centre);
            prefix     <= prefix + 32'(width_at);
            square     <= square + {5'd0, rank, 1'b1};
            rank       <= rank + 6'd1;
            walk       <= walk == 6'(ZONES - 1) ? 6'd0 : walk + 6'd1;
          end else begin
            arc_zones <= rank;
            total     <= prefix;
            state     <= SCALE;
          end

        SCALE:
          state <= SCALE_DIVIDE;

        SCALE_DIVIDE:
          if (divide_done) begin
            scale <= quotient > 48'hFFFFFF ? 24'hFFFFFF : 24'(quotient);
            state <= OFFSET;
          end

        OFFSET:
          if (product_ready) begin
            offset <= raw_sum[39] ? 32'sd1 : -32'sd1;      // sign, the magnitude follows
            state  <= OFFSET_DIVIDE;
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
          if (rank == arc_zones && !multiplying) state <= GAIN;
          else if (product_ready) begin
            write  <= 1'b1;
            index  <= walk;
            entry  <= (value >>> 8) > 32'sd127 ? 8'sd127 : (value >>> 8) < -32'sd127 ? -8'sd127 : 8'(value >>> 8);
            prefix <= prefix + 32'(width_at);
            rank   <= rank + 6'd1;
            walk   <= walk == 6'(ZONES - 1) ? 6'd0 : walk + 6'd1;
          end

        // GAIN FROM THE SLOPE
        // gain_out = gain * (x per 1/16 LSB against y) / 16, with 8 fraction bits against 12.
        GAIN:
          if (product_ready) state <= GAIN_DIVIDE;

        GAIN_DIVIDE:
          if (divide_done) begin
            gain_out <= quotient > 48'hFFFF ? 16'hFFFF : 16'(quotient);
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

  // ZONE STORE
  // A commit counts a visit; the walk after the sweeps writes the mean width and keeps the visits.
  assign widths_clear  = state == REFERENCE && valid && carry;
  assign store_address = at;
  assign store_clear   = widths_clear;
  assign store_write   = width_write && !widths_clear;
  assign store_data    = {state == ACCUMULATE ? visits_at + 4'd1 : visits_at, width_data};

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n)                                    covered     <= '0;
    else if (widths_clear)                         covered     <= '0;
    else if (width_write && state == ACCUMULATE)   covered[at] <= 1'b1;

endmodule
