// Frequency counts, band search, fine step, band steps and channel presets.
module band_search #(
  parameter int FINE_LOW  = 32,    // in-lock band step thresholds on the fine code
  parameter int FINE_HIGH = 224
) (
  input  logic               clk,
  input  logic               rst_n,
  input  logic               start,
  input  logic [1:0]         command,
  input  logic [24:0]        n_target,      // N.f, 20 fraction bits
  input  logic [15:0]        window_sum,    // 16 REF periods in fine LSB
  input  logic               valid,         // converter word of a REF edge this cycle
  input  logic signed [12:0] code,
  input  logic               saturated,
  input  logic               sign,
  input  logic [7:0]         count_rise,    // FB count at that REF edge, Gray
  input  logic [7:0]         count_fall,    // FB count half a cycle later, Gray
  input  logic [5:0]         band_now,
  input  logic [7:0]         fine_now,
  output logic               busy,
  output logic               done,
  output logic               fail,
  output logic [5:0]         measure_band,  // codes while counting
  output logic [7:0]         measure_fine,
  output logic [5:0]         preset_band,
  output logic [15:0]        preset_fine,   // 8 fraction bits
  output logic [21:0]        delta,         // frequency of 128 fine codes over fref, 16 fraction bits
  output logic               delta_ready,   // first cycle of a frequency check's delta
  output logic [5:0]         base,          // band of the first learnt step
  input  logic [3:0]         step_index,
  output logic [9:0]         step_up,       // fine codes, 2 fraction bits
  output logic [9:0]         step_down,
  input  logic               refine_up,
  input  logic               refine_down,
  input  logic [3:0]         refine_index,
  input  logic [9:0]         refine_value
);

  localparam logic [1:0] SEARCH = 2'd0;
  localparam logic [1:0] PRESET = 2'd1;
  localparam logic [1:0] CHECK  = 2'd2;

  localparam int SETTLE_CYCLES = 4;
  localparam int CHECK_CYCLES  = 16;   // each of the frequency check's two counts

  typedef enum logic [4:0] {
    IDLE, SAR, SAR_LAST, SAR_NEXT, FINE_LOW_CODE, FINE_HIGH_CODE, STEP_LOW, STEP_HIGH, STEP_UP_DIVIDE,
    STEP_DOWN_DIVIDE, SLOPE_LOW, SLOPE_HIGH, SLOPE_RATIO, SLOPE_SCALE, SLOPE_SCALE_AGAIN, SLOPE_SCALED, ADJUST,
    ADJUST_DIVIDE, ADJUST_STEP, MEASURE_SETTLE, MEASURE_START, MEASURE_RUN, MEASURE_PRODUCT, MEASURE_START_DIVIDE,
    MEASURE_DIVIDE, FINISH
  } state_t;

  state_t state, resume;

  // DIVIDER
  // Every divisor is a count, a ratio or a difference of two ratios, under 2^26.
  logic        divide_start, divide_busy, divide_done;
  logic [45:0] dividend;
  logic [25:0] divisor;
  logic [47:0] quotient;
  logic        checking;          // a frequency check, whose quotients fit half the divider

  divider #(.WIDTH(48), .DIVISOR_WIDTH(26)) divide (
    .clk      (clk),
    .rst_n    (rst_n),
    .start    (divide_start),
    .half     (checking),
    .dividend (48'(dividend)),
    .divisor  (divisor),
    .busy     (divide_busy),
    .done     (divide_done),
    .quotient (quotient)
  );

  // FB EDGE INDEX
  // The FB count sample farther from the FB edge is used. Near REF it is the falling-edge sample, which
  // already holds the paired edge. Otherwise the rising-edge sample holds it only when FB came first.
  function automatic logic [7:0] binary(input logic [7:0] gray);
    logic [7:0] value;
    value[7] = gray[7];
    for (int j = 6; j >= 0; j--) value[j] = value[j+1] ^ gray[j];
    return value;
  endfunction

  logic [12:0] magnitude;
  logic        near;
  logic [7:0]  edge_index;

  assign magnitude  = sign ? 13'(-code) : 13'(code);
  assign near       = {magnitude, 6'd0} < {3'd0, window_sum};
  assign edge_index = near ? binary(count_fall) : binary(count_rise) + {7'd0, !sign};

  // MEASUREMENT STATE
  logic [5:0]         count;
  logic [6:0]         length, cycles;
  logic signed [12:0] start_code, end_code;
  logic [7:0]         start_index, periods;
  logic signed [24:0] span;
  logic [22:0]        cycle_time;            // cycles times the gain window, summed as the count runs
  logic [23:0]        count_time;            // FB periods times the gain window
  logic [21:0]        ratio;                 // last measured frequency over fref, 16 fraction bits
  logic               overlapped;            // the count's division runs beside the next count
  logic               ratio_pending;
  logic [21:0]        ratio_first;           // that division's result

  // SEARCH STATE
  logic [2:0]          bit_index;
  logic [5:0]          band_found;
  logic [21:0]         ratio_low, ratio_found, ratio_64, ratio_low_prev, ratio_high_prev, ratio_high;
  logic signed [9:0]   trim;                 // shared correction of every learnt step, 2 fraction bits
  logic [4:0]          step_count;
  logic [9:0]          up_steps [16];
  logic [9:0]          down_steps [16];
  logic [20:0]         n_ratio;
  logic signed [22:0]  difference;
  logic signed [20:0]  fine_target;          // 8 fraction bits
  logic [7:0]          fine_reference;
  logic [2:0]          adjust_count;
  logic                centre;               // wake or retune: aim at mid-bank
  logic                stepped_up, stepped_down;
  logic signed [20:0]  high_limit, low_limit;
  logic [3:0]          lookup;
  logic signed [16:0]  bend_ratio;           // bend over delta, 16 fraction bits
  logic                bend_negative, bend_pending;
  logic signed [23:0]  bend;

  // FINE STEP AT A FREQUENCY CHECK
  // The check counts 64 codes apart on the band in use and takes the fine step at the channel from that
  // slope. At one temperature the fine step follows f^2 across bands to about 1% over 20% of frequency,
  // so the slope is scaled twice by N / f on the bend's multiplier, which the check leaves idle.
  logic [7:0]          check_low;
  logic [21:0]         slope;
  logic [21:0]         adjust_step;
  logic [16:0]         scale_ratio;          // N / f, 16 fraction bits
  logic signed [20:0]  scale_value;
  logic                scale_start;
  logic signed [22:0]  scaled;

  assign check_low = (fine_now < 8'd32 ? 8'd32 : fine_now > 8'd223 ? 8'd223 : fine_now) - 8'd32;

  assign n_ratio    = n_target[24:4];
  assign difference = $signed({2'b00, n_ratio}) - $signed({1'b0, ratio});

  // BANK BEND
  // A step read along the line from FINE_LOW to FINE_HIGH came out about 3 codes long at tt, because
  // the bank bends and the step lands near mid-bank. The counts at fine 64, 128 and 192 on the
  // channel band give the bend, and each learnt step is corrected for it as a quadratic.
  assign bend = $signed({2'b00, ratio}) + $signed({2'b00, ratio_64}) - ($signed({2'b00, ratio_found}) <<< 1);

  // STEP LOOKUP
  function automatic logic [3:0] clamp_index(input logic [5:0] band_value, input logic [5:0] first);
    if (band_value < first) return 4'd0;
    if (band_value - first > 6'd15) return 4'd15;
    return 4'(band_value - first);
  endfunction

  assign lookup = clamp_index(preset_band, base);

  // The correction (step (768 - step) bend + 2^23) / 2^24 is formed on a small multiplier, two
  // products in about 20 cycles, while the next division or count runs. The step is written when
  // it is done.
  logic               unbend_start, unbend_done, unbend_first, unbend_second, unbend_begin;
  logic signed [20:0] unbend_a;
  logic signed [17:0] unbend_b;
  logic signed [38:0] unbend_product;
  logic [9:0]         step_learnt, step_unbent, pending_step;
  logic               pending_up;
  logic [3:0]         pending_index;
  logic signed [12:0] correction, corrected_step;

  multiplier #(.A_WIDTH(21), .B_WIDTH(18)) unbend (
    .clk     (clk),
    .rst_n   (rst_n),
    .start   (unbend_start),
    .a       (unbend_a),
    .b       (unbend_b),
    .busy    (),
    .done    (unbend_done),
    .product (unbend_product)
  );

  assign step_learnt    = quotient > 48'd1023 ? 10'd1023 : 10'(quotient);
  assign unbend_begin   = (state == STEP_UP_DIVIDE || state == STEP_DOWN_DIVIDE) && divide_done;
  assign unbend_start   = unbend_begin || (unbend_first && unbend_done) || scale_start;
  assign unbend_a       = unbend_begin ? $signed(21'sd768) - $signed({11'd0, step_learnt})
                        : scale_start  ? scale_value : 21'(unbend_product);
  assign unbend_b       = unbend_begin ? $signed({8'd0, step_learnt})
                        : scale_start  ? $signed({1'b0, scale_ratio}) : 18'(bend_ratio);
  assign scaled         = 23'(unbend_product >>> 16);
  assign correction     = 13'((unbend_product + 39'sd8388608) >>> 24);
  assign corrected_step = pending_up ? $signed({3'b000, pending_step}) - correction
                                     : $signed({3'b000, pending_step}) + correction;
  assign step_unbent    = corrected_step < 0 ? 10'd0 : corrected_step > 13'sd1023 ? 10'd1023 : 10'(corrected_step);

  // IN-LOCK STEPS
  // The learnt steps hold each boundary at the cold-start temperature. The band step in fine codes
  // shrinks by about 6% from -40 to 105 C at tt, and each boundary is crossed once in a ramp, so the
  // refinement after every in-lock step sets one trim that all boundaries share.
  logic signed [11:0] trimmed_up, trimmed_down;
  logic signed [10:0] trim_up, trim_down;

  assign trimmed_up   = $signed({2'b00, up_steps[step_index]}) + 12'(trim);
  assign trimmed_down = $signed({2'b00, down_steps[step_index]}) + 12'(trim);
  assign step_up      = trimmed_up < 0 ? 10'd0 : trimmed_up > 12'sd1023 ? 10'd1023 : 10'(trimmed_up);
  assign step_down    = trimmed_down < 0 ? 10'd0 : trimmed_down > 12'sd1023 ? 10'd1023 : 10'(trimmed_down);
  assign trim_up      = $signed({1'b0, refine_value}) - $signed({1'b0, up_steps[refine_index]});
  assign trim_down    = $signed({1'b0, refine_value}) - $signed({1'b0, down_steps[refine_index]});

  // A wake or retune extrapolates the fine step over several bands, and at ff after 60 C the code
  // landed up to 34 codes from the channel. Its band is therefore chosen to put the fine code within
  // half a step of mid-bank, not merely inside the step thresholds.
  assign high_limit = centre ? $signed(21'(128 * 256)) + $signed({6'd0, up_steps[lookup], 5'd0})
                             : $signed(21'(FINE_HIGH * 256));
  assign low_limit  = centre ? $signed(21'(128 * 256)) - $signed({6'd0, down_steps[clamp_index(preset_band - 6'd1, base)], 5'd0})
                             : $signed(21'(FINE_LOW * 256));

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      state           <= IDLE;
      resume          <= IDLE;
      busy            <= 1'b0;
      done            <= 1'b0;
      fail            <= 1'b0;
      measure_band    <= '0;
      measure_fine    <= 8'd128;
      preset_band     <= '0;
      preset_fine     <= '0;
      delta           <= '0;
      delta_ready     <= 1'b0;
      checking        <= 1'b0;
      overlapped      <= 1'b0;
      ratio_pending   <= 1'b0;
      ratio_first     <= '0;
      slope           <= '0;
      adjust_step     <= '0;
      scale_ratio     <= '0;
      scale_value     <= '0;
      scale_start     <= 1'b0;
      base            <= '0;
      count           <= '0;
      length          <= '0;
      cycles          <= '0;
      start_code      <= '0;
      start_index     <= '0;
      end_code        <= '0;
      periods         <= '0;
      span            <= '0;
      cycle_time      <= '0;
      count_time      <= '0;
      ratio           <= '0;
      bit_index       <= '0;
      band_found      <= '0;
      ratio_low       <= '0;
      ratio_found     <= '0;
      ratio_64        <= '0;
      ratio_low_prev  <= '0;
      ratio_high_prev <= '0;
      trim            <= '0;
      bend_ratio      <= '0;
      bend_negative   <= 1'b0;
      bend_pending    <= 1'b0;
      unbend_first    <= 1'b0;
      unbend_second   <= 1'b0;
      pending_step    <= '0;
      pending_up      <= 1'b0;
      pending_index   <= '0;
      ratio_high      <= '0;
      step_count      <= '0;
      fine_target     <= '0;
      fine_reference  <= '0;
      adjust_count    <= '0;
      centre          <= 1'b0;
      stepped_up      <= 1'b0;
      stepped_down    <= 1'b0;
      divide_start    <= 1'b0;
      dividend        <= '0;
      divisor         <= '0;
      for (int j = 0; j < 16; j++) begin
        up_steps[j]   <= '0;
        down_steps[j] <= '0;
      end
    end else begin
      done         <= 1'b0;
      divide_start <= 1'b0;
      delta_ready  <= 1'b0;
      scale_start  <= 1'b0;

      if (ratio_pending && divide_done) begin
        ratio_pending <= 1'b0;
        ratio_first   <= quotient > 48'h3FFFFF ? 22'h3FFFFF : 22'(quotient);
      end

      // The bend's division runs beside the first step count, which needs the divider only after
      // its 64 cycles.
      if (bend_pending && divide_done) begin
        bend_pending <= 1'b0;
        bend_ratio   <= quotient > 48'd32767 ? (bend_negative ? -17'sd32767 : 17'sd32767)
                      : bend_negative ? -$signed({1'b0, quotient[15:0]}) : $signed({1'b0, quotient[15:0]});
      end

      // STEP CORRECTION
      if (unbend_begin) begin
        pending_step  <= step_learnt;
        pending_up    <= state == STEP_UP_DIVIDE;
        pending_index <= 4'(step_count - 5'd1);
        unbend_first  <= 1'b1;
      end else if (unbend_first && unbend_done) begin
        unbend_first  <= 1'b0;
        unbend_second <= 1'b1;
      end else if (unbend_second && unbend_done) begin
        unbend_second <= 1'b0;
        if (pending_up) up_steps[pending_index]   <= step_unbent;
        else            down_steps[pending_index] <= step_unbent;
      end

      if (refine_up)   trim <= trim_up > 11'sd511 ? 10'sd511 : trim_up < -11'sd512 ? -10'sd512 : 10'(trim_up);
      if (refine_down) trim <= trim_down > 11'sd511 ? 10'sd511 : trim_down < -11'sd512 ? -10'sd512 : 10'(trim_down);

      case (state)
        IDLE:
          if (start) begin
            busy     <= 1'b1;
            fail     <= 1'b0;
            checking <= command != SEARCH && command != PRESET;
            case (command)
              SEARCH: begin
                bit_index    <= 3'd5;
                band_found   <= '0;
                measure_band <= 6'd32;
                measure_fine <= 8'd128;
                length       <= 7'd64;
                resume       <= SAR;
                count        <= '0;
                state        <= MEASURE_SETTLE;
              end
              PRESET: begin
                ratio          <= ratio_found;
                preset_band    <= band_found;
                fine_reference <= 8'd128;
                centre         <= 1'b0;
                state          <= ADJUST;
              end
              default: begin
                measure_band   <= band_now;
                measure_fine   <= check_low;
                preset_band    <= band_now;
                fine_reference <= check_low + 8'd32;
                centre         <= 1'b1;
                length         <= 7'(CHECK_CYCLES);
                overlapped     <= 1'b1;
                resume         <= SLOPE_LOW;
                count          <= '0;
                state          <= MEASURE_SETTLE;
              end
            endcase
          end

        // BINARY SEARCH
        // A band is kept when its count at mid-range is not above the channel.
        SAR: begin
          if (ratio <= {1'b0, n_ratio}) band_found <= measure_band;
          if (bit_index == 3'd0) begin
            measure_band <= ratio <= {1'b0, n_ratio} ? measure_band : band_found;
            resume       <= SAR_LAST;
          end else begin
            measure_band <= (ratio <= {1'b0, n_ratio} ? measure_band : band_found) | (6'd1 << (bit_index - 3'd1));
            bit_index    <= bit_index - 3'd1;
            resume       <= SAR;
          end
          count <= '0;
          state <= MEASURE_SETTLE;
        end

        SAR_LAST: begin
          band_found  <= measure_band;
          ratio_low   <= ratio;
          ratio_found <= ratio;
          if (measure_band != 6'd63 && ratio <= {1'b0, n_ratio}) begin
            measure_band <= measure_band + 6'd1;
            resume       <= SAR_NEXT;
            count        <= '0;
            state        <= MEASURE_SETTLE;
          end else begin
            measure_fine <= 8'd64;
            resume       <= FINE_LOW_CODE;
            count        <= '0;
            state        <= MEASURE_SETTLE;
          end
        end

        SAR_NEXT: begin
          if (ratio - {1'b0, n_ratio} < {1'b0, n_ratio} - ratio_low) begin
            band_found  <= measure_band;
            ratio_found <= ratio;
          end else
            measure_band <= band_found;
          measure_fine <= 8'd64;
          resume       <= FINE_LOW_CODE;
          count        <= '0;
          state        <= MEASURE_SETTLE;
        end

        // FINE STEP
        FINE_LOW_CODE: begin
          ratio_64     <= ratio;
          measure_fine <= 8'd192;
          resume       <= FINE_HIGH_CODE;
          count        <= '0;
          state        <= MEASURE_SETTLE;
        end

        FINE_HIGH_CODE: begin
          if (ratio <= ratio_64) begin
            fail  <= 1'b1;
            state <= FINISH;
          end else begin
            delta        <= ratio - ratio_64;
            bend_negative <= bend < 0;
            bend_pending  <= 1'b1;
            dividend      <= 46'(bend < 0 ? -bend : bend) << 16;
            divisor       <= 26'(ratio - ratio_64);
            divide_start  <= 1'b1;
            base         <= band_found < 6'd8 ? 6'd0 : band_found > 6'd55 ? 6'd47 : band_found - 6'd8;
            measure_band <= band_found < 6'd8 ? 6'd0 : band_found > 6'd55 ? 6'd47 : band_found - 6'd8;
            measure_fine <= 8'(FINE_LOW);
            step_count   <= '0;
            resume       <= STEP_LOW;
            count        <= '0;
            state        <= MEASURE_SETTLE;
          end
        end

        // BAND STEPS
        // Each band is counted at both step thresholds. The step up from band b at FINE_HIGH lands
        // where band b+1 reaches the same frequency, and the step down from b+1 at FINE_LOW likewise.
        STEP_LOW: begin
          ratio_low    <= ratio;
          measure_fine <= 8'(FINE_HIGH);
          resume       <= STEP_HIGH;
          count        <= '0;
          state        <= MEASURE_SETTLE;
        end

        STEP_HIGH: begin
          ratio_high <= ratio;
          if (step_count == 5'd0) begin
            ratio_low_prev  <= ratio_low;
            ratio_high_prev <= ratio;
            step_count      <= 5'd1;
            measure_band    <= measure_band + 6'd1;
            measure_fine    <= 8'(FINE_LOW);
            resume          <= STEP_LOW;
            count           <= '0;
            if (measure_band == 6'd63) state <= FINISH;
            else                       state <= MEASURE_SETTLE;
          end else begin
            dividend     <= 46'(768) * 46'(ratio > ratio_high_prev ? ratio - ratio_high_prev : 22'd0);
            divisor      <= 26'(ratio > ratio_low ? ratio - ratio_low : 22'd1);
            divide_start <= 1'b1;
            state        <= STEP_UP_DIVIDE;
          end
        end

        STEP_UP_DIVIDE:
          if (divide_done) begin
            dividend     <= 46'(768) * 46'(ratio_low > ratio_low_prev ? ratio_low - ratio_low_prev : 22'd0);
            divisor      <= 26'(ratio_high_prev > ratio_low_prev ? ratio_high_prev - ratio_low_prev : 22'd1);
            divide_start <= 1'b1;
            state        <= STEP_DOWN_DIVIDE;
          end

        STEP_DOWN_DIVIDE:
          if (divide_done) begin
            ratio_low_prev  <= ratio_low;
            ratio_high_prev <= ratio_high;
            step_count      <= step_count + 5'd1;
            if (step_count == 5'd16 || measure_band == 6'd63)
              state <= FINISH;
            else begin
              measure_band <= measure_band + 6'd1;
              measure_fine <= 8'(FINE_LOW);
              resume       <= STEP_LOW;
              count        <= '0;
              state        <= MEASURE_SETTLE;
            end
          end

        // FREQUENCY CHECK
        // Counts 32 codes either side of the reference code. The mean gives the frequency there, and
        // the fine step at the channel replaces the cold start's, which is stale after a temperature
        // change.
        SLOPE_LOW: begin
          overlapped   <= 1'b0;
          measure_fine <= fine_reference + 8'd32;
          resume       <= SLOPE_HIGH;
          count        <= '0;
          state        <= MEASURE_SETTLE;
        end

        SLOPE_HIGH:
          if (ratio <= ratio_first) begin
            fail  <= 1'b1;
            state <= FINISH;
          end else begin
            slope <= (ratio - ratio_first) << 1;
            ratio <= 22'((23'(ratio) + 23'(ratio_first)) >> 1);
            state <= SLOPE_RATIO;
          end

        SLOPE_RATIO: begin
          dividend     <= 46'(n_ratio) << 16;
          divisor      <= 26'(ratio);
          divide_start <= 1'b1;
          state        <= SLOPE_SCALE;
        end

        SLOPE_SCALE:
          if (divide_done) begin
            scale_ratio <= quotient > 48'h1FFFF ? 17'h1FFFF : 17'(quotient);
            scale_value <= 21'(slope);
            scale_start <= 1'b1;
            state       <= SLOPE_SCALE_AGAIN;
          end

        SLOPE_SCALE_AGAIN:
          if (unbend_done) begin
            scale_value <= 21'(scaled);
            scale_start <= 1'b1;
            state       <= SLOPE_SCALED;
          end

        // The correction from the band in use to the channel divides by the mean of the two steps, the
        // step at about the geometric mean of the two frequencies.
        SLOPE_SCALED:
          if (unbend_done) begin
            delta       <= scaled < 0 ? 22'd0 : 22'(scaled);
            adjust_step <= 22'((23'(slope) + (scaled < 0 ? 23'd0 : scaled)) >> 1);
            delta_ready <= 1'b1;
            state       <= ADJUST;
          end

        // CHANNEL PRESET
        // The fine code that meets the channel from a known count, stepped by the learnt band steps
        // until it lies between the step thresholds. A wake after 60 C at ff lands about 290 codes
        // from its held code, four band steps there, so the correction reaches 1,024 codes and up to
        // seven steps.
        ADJUST: begin
          dividend     <= 46'(difference[22] ? -difference : difference) << 15;
          divisor      <= 26'(checking ? adjust_step : delta == '0 ? 22'd1 : delta);
          divide_start <= 1'b1;
          state        <= ADJUST_DIVIDE;
        end

        ADJUST_DIVIDE:
          if (divide_done) begin
            fine_target  <= difference[22]
                          ? $signed({5'd0, fine_reference, 8'd0}) - $signed(21'(quotient > 48'h3FFFF ? 48'h3FFFF : quotient))
                          : $signed({5'd0, fine_reference, 8'd0}) + $signed(21'(quotient > 48'h3FFFF ? 48'h3FFFF : quotient));
            adjust_count <= '0;
            stepped_up   <= 1'b0;
            stepped_down <= 1'b0;
            state        <= ADJUST_STEP;
          end

        ADJUST_STEP: begin
          if (fine_target > high_limit && !stepped_down && preset_band != 6'd63 && adjust_count != 3'd7) begin
            fine_target  <= fine_target - $signed({5'd0, up_steps[lookup], 6'd0});
            preset_band  <= preset_band + 6'd1;
            adjust_count <= adjust_count + 3'd1;
            stepped_up   <= 1'b1;
          end else if (fine_target < low_limit && !stepped_up && preset_band != 6'd0 && adjust_count != 3'd7) begin
            fine_target  <= fine_target + $signed({5'd0, down_steps[clamp_index(preset_band - 6'd1, base)], 6'd0});
            preset_band  <= preset_band - 6'd1;
            adjust_count <= adjust_count + 3'd1;
            stepped_down <= 1'b1;
          end else begin
            fail        <= fine_target < 0 || fine_target > $signed(21'(255 * 256));
            preset_fine <= fine_target < 0 ? 16'd0 : fine_target > $signed(21'(255 * 256)) ? 16'(255 * 256)
                         : 16'(fine_target);
            state       <= FINISH;
          end
        end

        // ONE COUNT
        // The codes settle for a few cycles. The count then runs from the first REF edge with an FB
        // edge inside the window to the first such edge at least `length` cycles later.
        MEASURE_SETTLE:
          if (count == 6'(SETTLE_CYCLES)) state <= MEASURE_START;
          else count <= count + 6'd1;

        MEASURE_START:
          if (valid && !saturated) begin
            start_code  <= code;
            start_index <= edge_index;
            cycles      <= 7'd1;
            cycle_time  <= 23'(window_sum);
            state       <= MEASURE_RUN;
          end

        MEASURE_RUN:
          if (cycles >= length && valid && !saturated) begin
            end_code <= code;
            periods  <= edge_index - start_index;
            state    <= MEASURE_PRODUCT;
          end else if (cycles != 7'd127) begin
            cycles     <= cycles + 7'd1;
            cycle_time <= cycle_time + 23'(window_sum);
          end

        // The product is registered before the division so that each path holds one multiplier.
        MEASURE_PRODUCT: begin
          count_time <= 24'(periods) * 24'(window_sum);
          span       <= $signed({2'b00, cycle_time}) + ((25'(end_code) - 25'(start_code)) <<< 4);
          state      <= MEASURE_START_DIVIDE;
        end

        MEASURE_START_DIVIDE:
          if (!divide_busy && !ratio_pending) begin
            dividend      <= ((46'(count_time) << 5) - 46'(count_time)) << 16;
            divisor       <= 26'(span[24] ? 25'd1 : span);
            divide_start  <= 1'b1;
            ratio_pending <= overlapped;
            if (overlapped) state <= resume;
            else            state <= MEASURE_DIVIDE;
          end

        MEASURE_DIVIDE:
          if (divide_done) begin
            ratio <= quotient > 48'h3FFFFF ? 22'h3FFFFF : 22'(quotient);
            state <= resume;
          end

        FINISH:
          if (!unbend_first && !unbend_second) begin
            busy  <= 1'b0;
            done  <= 1'b1;
            state <= IDLE;
          end

        default: state <= IDLE;
      endcase
    end

endmodule
