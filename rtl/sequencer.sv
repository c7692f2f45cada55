// Start-up, calibration, standby, wake and retune sequences of the loop.
module sequencer #(
  parameter int BIAS_CYCLES   = 25,     // 100 ns
  parameter int SETTLE_CYCLES = 512,
  parameter int REFINE_CYCLES = 256,
  parameter int TRACK_CYCLES  = 256,    // REF cycles between period windows in lock
  parameter int FINE_LOW      = 32,
  parameter int FINE_HIGH     = 224,
  parameter logic [15:0] WINDOW_MIN = 16'd16384,   // 16 gain windows at 15.6 ps a stage
  parameter logic [15:0] WINDOW_MAX = 16'd40960    // 16 gain windows at 6.25 ps a stage
) (
  input  logic               clk,
  input  logic               rst_n,
  input  logic               start_locked,   // leave reset locked in RUN, for a bench that starts in lock
  input  logic [5:0]         band_reset,
  input  logic [7:0]         fine_reset,
  input  logic [15:0]        norm_reset,
  input  logic [7:0]         track_reset,
  input  logic [15:0]        window_reset,
  input  logic               automatic_mode,
  input  logic               command_start,
  input  logic               command_retune,
  input  logic               standby,
  input  logic [4:0]         n_int,
  input  logic [19:0]        n_frac,
  input  logic [14:0]        target,         // fine LSB, 3 fraction bits

  // CONVERTER WORD
  input  logic               valid,
  input  logic signed [12:0] code,
  input  logic [5:0]         zone,
  input  logic               saturated,
  input  logic               sign,
  input  logic [7:0]         count_rise,
  input  logic [7:0]         count_fall,
  input  logic               carry,

  // LOOP
  input  logic [7:0]         fine,
  input  logic signed [39:0] integral,
  input  logic [19:0]        gain,
  input  logic               lock_raw,
  input  logic               sweeping,
  input  logic               table_learns,   // the table learns on the channel in use
  output logic               bias_en,
  output logic               dco_en,
  output logic               tdc_en,
  output logic               tdc_mode,
  output logic               run,
  output logic               hold,
  output logic               window_hold,    // the filter is held over a gain window
  output logic [14:0]        target_used,
  output logic               learn,
  output logic               first_only,
  output logic               calibrate,
  output logic               mash_clear,
  output logic [19:0]        mash_start,     // first MASH accumulator after mash_clear
  output logic               use_fill,
  output logic [4:0]         fill_n_int,
  output logic [5:0]         band,
  output logic [7:0]         fine_preset,
  output logic [15:0]        norm,
  output logic               gain_load,
  output logic [15:0]        gain_value,
  output logic               integral_load,
  output logic signed [39:0] integral_value,
  output logic signed [39:0] adjust,
  output logic               lock_enable,
  output logic               lock_clear,
  output logic               locked,
  output logic               cal_fail,
  output logic [2:0]         fail_cause,     // bit 0 no band, bit 1 gain out of range, bit 2 gain window overflow
  output logic [3:0]         state,
  output logic [21:0]        fine_step,
  output logic [15:0]        window_sum,
  output logic [7:0]         period_misses,  // period windows in lock that gave no period

  // TABLE FILL
  output logic               table_write,
  output logic [5:0]         table_index,
  output logic signed [7:0]  table_entry,

  // ZONE STORE, held by the fill while it runs
  output logic               store_held,
  output logic [5:0]         store_address,
  input  logic [23:0]        store_read,
  output logic               store_write,
  output logic [23:0]        store_data,
  output logic               store_clear
);

  localparam logic [3:0] MANUAL   = 4'd0;
  localparam logic [3:0] BIAS     = 4'd1;
  localparam logic [3:0] OSC      = 4'd2;
  localparam logic [3:0] WINDOW   = 4'd3;
  localparam logic [3:0] SEARCH   = 4'd4;
  localparam logic [3:0] PRESET   = 4'd5;
  localparam logic [3:0] GAINS    = 4'd6;
  localparam logic [3:0] CLOSE    = 4'd7;
  localparam logic [3:0] SETTLE   = 4'd8;
  localparam logic [3:0] FILL     = 4'd9;
  localparam logic [3:0] LOCKING  = 4'd10;
  localparam logic [3:0] RUN      = 4'd11;
  localparam logic [3:0] STANDBY  = 4'd12;
  localparam logic [3:0] CHECK    = 4'd14;
  localparam logic [3:0] FAIL     = 4'd15;

  typedef enum logic [2:0] {COLD_FILL, COLD_TARGET, WAKE_UP, RETUNE, REFRESH} purpose_t;

  purpose_t purpose;

  // CHANNELS
  // The fill runs on the channel N + 2^-10 below the target, or 25 + 2^-10 for N = 26.
  localparam logic [19:0] FILL_FRACTION = 20'd1024;

  logic [24:0] n_target, n_fill, n_used;

  assign fill_n_int = n_int > 5'd25 ? 5'd25 : n_int;

  // The first carry on the fill channel comes 80 cycles after the settling time, once the fill has
  // formed its reciprocal of NORM.
  assign mash_start = 20'(32'd1048576 - 32'(SETTLE_CYCLES + 80) * 32'(FILL_FRACTION));
  assign n_target   = {n_int, n_frac};
  assign n_fill     = {fill_n_int, FILL_FRACTION};
  assign n_used     = use_fill ? n_fill : n_target;

  // BAND SEARCH
  logic        search_start, search_busy, search_done, search_fail, fine_step_ready;
  logic [1:0]  search_command;
  logic [5:0]  measure_band, preset_band, step_base;
  logic [7:0]  measure_fine;
  logic [15:0] preset_fine;
  logic [3:0]  step_index, refine_index;
  logic [9:0]  step_up, step_down, refine_value;
  logic        refine_up, refine_down;

  band_search #(.FINE_LOW(FINE_LOW), .FINE_HIGH(FINE_HIGH)) search (
    .clk          (clk),
    .rst_n        (rst_n),
    .start        (search_start),
    .command      (search_command),
    .n_target     (n_used),
    .window_sum   (window_sum),
    .valid        (valid && !tdc_mode),
    .code         (code),
    .saturated    (saturated),
    .sign         (sign),
    .count_rise   (count_rise),
    .count_fall   (count_fall),
    .band_now     (band),
    .fine_now     (fine),
    .busy         (search_busy),
    .done         (search_done),
    .fail         (search_fail),
    .measure_band (measure_band),
    .measure_fine (measure_fine),
    .preset_band  (preset_band),
    .preset_fine  (preset_fine),
    .delta        (fine_step),
    .delta_ready  (fine_step_ready),
    .base         (step_base),
    .step_index   (step_index),
    .step_up      (step_up),
    .step_down    (step_down),
    .refine_up    (refine_up),
    .refine_down  (refine_down),
    .refine_index (refine_index),
    .refine_value (refine_value)
  );

  // TABLE FILL
  logic        fill_start, fill_busy, fill_done, fill_gain_fail;
  logic [15:0] fill_gain;

  subzone_fill fill (
    .clk       (clk),
    .rst_n     (rst_n),
    .start     (fill_start),
    .busy      (fill_busy),
    .done      (fill_done),
    .gain_fail (fill_gain_fail),
    .valid     (valid && run),
    .code      (code),
    .zone      (zone),
    .saturated (saturated),
    .carry     (carry),
    .fine      (fine),
    .gain      (gain),
    .norm      (norm),
    .write     (table_write),
    .index     (table_index),
    .entry     (table_entry),
    .gain_out      (fill_gain),
    .store_address (store_address),
    .store_read    (store_read),
    .store_write   (store_write),
    .store_data    (store_data),
    .store_clear   (store_clear)
  );

  assign store_held = fill_busy;

  // GAINS
  // Converter gain (window_sum / 16) / N in fine LSB per UI and NORM = N fref / (fine step * window)
  // for the channel in use.
  logic        divide_start, divide_busy, divide_done;
  logic [47:0] dividend, divisor, quotient;
  logic        gains_second, gains_product;
  logic        norm_pending, norm_ready, check_done;
  logic [15:0] fill_window;                    // gain window that the fill's gain gives, registered

  divider #(.WIDTH(48)) divide (
    .clk      (clk),
    .rst_n    (rst_n),
    .start    (divide_start),
    .half     (state == CHECK),
    .dividend (dividend),
    .divisor  (divisor),
    .busy     (divide_busy),
    .done     (divide_done),
    .quotient (quotient)
  );

  // IN-LOCK BAND STEPS
  logic signed [39:0] integral_code;           // fine preset plus integral, 2^-24 fine code
  logic signed [39:0] integral_after, integral_middle;
  logic [9:0]         refine_count;
  logic               refining, refining_up;
  logic [1:0]         step_phase;
  logic signed [39:0] step_error;              // 2^-24 fine code
  logic signed [11:0] step_error_code;         // 2 fraction bits
  logic [9:0]         step_used;
  logic signed [12:0] step_refined;

  function automatic logic [3:0] clamp_index(input logic [5:0] band_value, input logic [5:0] first);
    if (band_value < first) return 4'd0;
    if (band_value - first > 6'd15) return 4'd15;
    return 4'(band_value - first);
  endfunction

  assign integral_code   = ($signed({32'd0, fine_preset}) <<< 24) + integral;
  // The integral's movement over the first REFINE_CYCLES after a step holds the step's error and the
  // drift of a temperature ramp, and over the next REFINE_CYCLES the drift alone, so their difference
  // is the error. The whole error is taken, because the step drifts with temperature between
  // crossings and a damped update would lag it by a step's drift.
  assign step_error      = (integral_middle - integral_after) - (integral - integral_middle);
  assign step_error_code = 12'(step_error >>> 22);
  assign step_refined    = refining_up ? $signed({3'b000, step_used}) - 13'(step_error_code)
                                       : $signed({3'b000, step_used}) + 13'(step_error_code);

  // TARGET TRACKING
  // A REF-to-REF window now and then in lock measures the converter's stage, and the target in fine
  // LSB follows it so that the lock point holds in time. The fine LSB grows by about 600 ppm a degree
  // at tt, and on an integer channel the residue gives the gain's LMS nothing to track.
  logic [2:0]         track_phase;
  logic [7:0]         track_count;
  logic               track_ready;
  logic [12:0]        window_reference;
  logic signed [9:0]  target_offset;            // fine LSB, 3 fraction bits
  logic [27:0]        track_measured, track_held;
  logic signed [29:0] track_error;

  assign target_used    = target + {{5{target_offset[9]}}, target_offset};
  assign track_measured = 28'(target) * 28'(code[11:0]);
  assign track_held     = 28'(target_used) * 28'(window_reference[11:0]);
  assign track_error    = $signed({2'b00, track_measured}) - $signed({2'b00, track_held});

  // A period word lies within half a period of the gain window's period. A 0, a saturated word or the
  // word of an ordinary window is counted as a miss and leaves the target alone.
  logic [15:0] period_low, period_high;
  logic        period_valid;

  assign period_low   = window_sum >> 5;
  assign period_high  = (window_sum >> 4) + (window_sum >> 5);
  assign period_valid = !saturated && !code[12] && 16'(code) >= period_low && 16'(code) <= period_high;

  // COUNTERS AND FLAGS
  logic [12:0] count;
  logic [7:0]  held_fine;
  logic        start_pending;                 // START waits for the search and the fill to end

  always_comb begin
    step_index = 4'd0;
    if (state == RUN && integral_code >= ($signed(40'(FINE_HIGH)) <<< 24) && band != 6'd63)
      step_index = clamp_index(band, step_base);
    else if (state == RUN && integral_code <= ($signed(40'(FINE_LOW)) <<< 24) && band != 6'd0)
      step_index = clamp_index(band - 6'd1, step_base);
  end

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      state          <= start_locked ? RUN : MANUAL;
      purpose        <= COLD_FILL;
      bias_en        <= start_locked;
      dco_en         <= start_locked;
      tdc_en         <= start_locked;
      tdc_mode       <= 1'b0;
      run            <= start_locked;
      hold           <= 1'b0;
      window_hold    <= 1'b0;
      target_offset  <= '0;
      track_phase    <= '0;
      track_count    <= track_reset;
      track_ready    <= 1'b0;
      window_reference <= '0;
      period_misses  <= '0;
      learn          <= start_locked;
      first_only     <= 1'b0;
      calibrate      <= 1'b0;
      mash_clear     <= 1'b0;
      use_fill       <= 1'b0;
      band           <= band_reset;
      fine_preset    <= fine_reset;
      norm           <= norm_reset;
      gain_load      <= 1'b0;
      gain_value     <= 16'd16640;
      integral_load  <= 1'b0;
      integral_value <= '0;
      adjust         <= '0;
      lock_enable    <= start_locked;
      lock_clear     <= 1'b0;
      locked         <= start_locked;
      cal_fail       <= 1'b0;
      fail_cause     <= '0;
      window_sum     <= window_reset;
      search_start   <= 1'b0;
      search_command <= '0;
      fill_start     <= 1'b0;
      divide_start   <= 1'b0;
      dividend       <= '0;
      divisor        <= '0;
      gains_second   <= 1'b0;
      gains_product  <= 1'b0;
      norm_pending   <= 1'b0;
      norm_ready     <= 1'b0;
      check_done     <= 1'b0;
      fill_window    <= '0;
      count          <= '0;
      held_fine      <= '0;
      start_pending  <= 1'b0;
      integral_after <= '0;
      integral_middle <= '0;
      refine_count   <= '0;
      refining       <= 1'b0;
      refining_up    <= 1'b0;
      step_phase     <= '0;
      refine_index   <= '0;
      refine_value   <= '0;
      refine_up      <= 1'b0;
      refine_down    <= 1'b0;
      step_used      <= '0;
    end else begin
      search_start  <= 1'b0;
      fill_start    <= 1'b0;
      divide_start  <= 1'b0;
      gain_load     <= 1'b0;
      mash_clear    <= 1'b0;
      integral_load <= 1'b0;
      adjust        <= '0;
      lock_clear    <= 1'b0;
      refine_up     <= 1'b0;
      refine_down   <= 1'b0;
      fill_window   <= 16'((48'(fill_gain) * 48'(n_fill)) >> 24);

      if (!automatic_mode) begin
        state       <= MANUAL;
        lock_enable <= 1'b0;
        locked      <= 1'b0;
        refining    <= 1'b0;
        step_phase  <= '0;
      end else case (state)
        MANUAL:
          begin
            state      <= BIAS;
            purpose    <= COLD_FILL;
            count      <= '0;
            cal_fail   <= 1'b0;
            fail_cause <= '0;
            lock_clear <= 1'b1;
          end

        // COLD START
        BIAS: begin
          bias_en <= 1'b1;
          count   <= count + 13'd1;
          if (count == 13'(BIAS_CYCLES - 1)) begin
            count <= '0;
            state <= purpose == WAKE_UP ? WINDOW : OSC;
            if (purpose == WAKE_UP) begin
              tdc_en   <= 1'b1;
              tdc_mode <= 1'b1;
            end
          end
          if (purpose == WAKE_UP) dco_en <= 1'b1;
        end

        OSC: begin
          dco_en <= 1'b1;
          count  <= count + 13'd1;
          if (count == 13'(BIAS_CYCLES - 1)) begin
            count    <= '0;
            tdc_en   <= 1'b1;
            tdc_mode <= 1'b1;
            state    <= WINDOW;
          end
        end

        // CONVERTER GAIN WINDOWS
        // Sixteen REF-to-REF windows after four cycles for the mode change to reach the word.
        WINDOW: begin
          count <= count + 13'd1;
          if (count == 13'd3)
            window_sum <= '0;
          else if (count > 13'd3 && valid) begin
            window_sum <= window_sum + 16'(code);
            if (saturated) begin
              fail_cause[2] <= 1'b1;
              state         <= FAIL;
            end else if (count == 13'd19) begin
              tdc_mode  <= 1'b0;
              calibrate <= 1'b1;
              count     <= '0;
              if (window_sum + 16'(code) < WINDOW_MIN || window_sum + 16'(code) > WINDOW_MAX) begin
                fail_cause[1] <= 1'b1;
                state         <= FAIL;
              end else if (purpose == COLD_FILL) begin
                search_command <= 2'd0;
                search_start   <= 1'b1;
                state          <= SEARCH;
              end else begin
                // The check's counts set the fine code, which a wake holds until here.
                run            <= 1'b0;
                hold           <= 1'b0;
                search_command <= 2'd2;
                search_start   <= 1'b1;
                state          <= CHECK;
              end
            end
          end
        end

        // BAND SEARCH, FINE STEP AND BAND STEPS
        SEARCH: begin
          band        <= measure_band;
          fine_preset <= measure_fine;
          if (search_done) begin
            if (search_fail) begin
              fail_cause[0] <= 1'b1;
              state         <= FAIL;
            end else begin
              use_fill       <= 1'b1;
              first_only     <= 1'b1;
              search_command <= 2'd1;
              search_start   <= 1'b1;
              state          <= PRESET;
            end
          end
        end

        // FREQUENCY CHECK AFTER A WAKE OR RETUNE
        // The converter gain is divided while the check counts, and NORM as soon as the check has its
        // fine step, beside the check's own preset division.
        CHECK: begin
          band        <= measure_band;
          fine_preset <= measure_fine;
          count       <= count + 13'd1;
          if (count == 13'd0) begin
            dividend     <= {8'd0, window_sum, 24'd0};
            divisor      <= 48'(n_used);
            divide_start <= 1'b1;
            gains_second <= 1'b0;
            norm_pending <= 1'b0;
            norm_ready   <= 1'b0;
            check_done   <= 1'b0;
          end else begin
            if (fine_step_ready) norm_pending <= 1'b1;
            if (divide_done && !gains_second) begin
              gain_value   <= quotient > 48'hFFFF ? 16'hFFFF : 16'(quotient);
              gains_second <= 1'b1;
            end else if (divide_done) begin
              norm       <= quotient > 48'hFFFF ? 16'hFFFF : 16'(quotient);
              norm_ready <= 1'b1;
            end
            if (gains_second && (norm_pending || fine_step_ready) && !gains_product && !divide_busy && !norm_ready) begin
              dividend      <= 48'(n_used) << 17;
              divisor       <= 48'(fine_step) * 48'(window_sum);
              gains_product <= 1'b1;
              norm_pending  <= 1'b0;
            end
            if (gains_product) begin
              divide_start  <= 1'b1;
              gains_product <= 1'b0;
            end

            if (search_done && search_fail) begin
              fail_cause[0] <= 1'b1;
              state         <= FAIL;
            end else if ((search_done || check_done) && norm_ready) begin
              state <= CLOSE;
              count <= '0;
            end else if (search_done)
              check_done <= 1'b1;
          end
        end

        PRESET:
          if (search_done) begin
            if (search_fail) begin
              fail_cause[0] <= 1'b1;
              state         <= FAIL;
            end else begin
              dividend     <= {8'd0, window_sum, 24'd0};
              divisor      <= 48'(n_used);
              divide_start <= 1'b1;
              gains_second <= 1'b0;
              state        <= GAINS;
            end
          end

        // The divisor of NORM is registered a cycle before its division starts.
        GAINS:
          if (gains_product) begin
            divide_start  <= 1'b1;
            gains_product <= 1'b0;
          end else if (divide_done) begin
            if (!gains_second) begin
              gain_value    <= quotient > 48'hFFFF ? 16'hFFFF : 16'(quotient);
              dividend      <= 48'(n_used) << 17;
              divisor       <= 48'(fine_step) * 48'(window_sum);
              gains_product <= 1'b1;
              gains_second  <= 1'b1;
            end else begin
              norm  <= quotient > 48'hFFFF ? 16'hFFFF : 16'(quotient);
              state <= CLOSE;
              count <= '0;
            end
          end

        // CLOSE AT THE ACQUISITION GEAR
        // One open cycle loads the preset, its fraction goes into the integral, and the close that
        // follows starts the acquisition gear. Before the fill the MASH accumulator is preset so that
        // its first sweep ends just after the settling time, and the fill need not wait for it.
        CLOSE: begin
          count <= count + 13'd1;
          if (count == 13'd0) begin
            calibrate      <= 1'b0;
            run            <= 1'b0;
            hold           <= 1'b0;
            band           <= preset_band;
            fine_preset    <= preset_fine[15:8];
            gain_load      <= 1'b1;
            mash_clear     <= purpose == COLD_FILL || purpose == REFRESH;
          end else if (count == 13'd1) begin
            integral_load  <= 1'b1;
            integral_value <= $signed({24'd0, preset_fine[7:0], 8'd0}) <<< 8;
          end else begin
            run   <= 1'b1;
            count <= '0;
            if (purpose == COLD_FILL || purpose == REFRESH) state <= SETTLE;
            else begin
              lock_enable <= 1'b1;
              state       <= LOCKING;
            end
          end
        end

        // FILL ON THE NEAR-INTEGER CHANNEL
        SETTLE: begin
          count <= count + 13'd1;
          if (count == 13'(SETTLE_CYCLES - 1)) begin
            fill_start <= 1'b1;
            state      <= FILL;
          end
        end

        // A fill whose gain disagrees with the window's opens the loop with the codes held.
        FILL:
          if (fill_done && fill_gain_fail) begin
            fail_cause[1] <= 1'b1;
            hold          <= 1'b1;
            state         <= FAIL;
          end else if (fill_done) begin
            // The fill's gain gives the window that the gains of every channel follow.
            window_sum <= fill_window;
            first_only <= 1'b0;
            use_fill   <= 1'b0;
            if (purpose == COLD_FILL) begin
              purpose        <= COLD_TARGET;
              search_command <= 2'd1;
              search_start   <= 1'b1;
              run            <= 1'b0;
              state          <= PRESET;
            end else if (n_target != n_fill) begin
              // The target's preset comes from a frequency check at the fill's codes, because the band
              // search's counts are stale after a temperature change since the cold start.
              purpose        <= RETUNE;
              search_command <= 2'd2;
              search_start   <= 1'b1;
              calibrate      <= 1'b1;
              run            <= 1'b0;
              count          <= '0;
              state          <= CHECK;
            end else begin
              gain_load   <= 1'b1;
              gain_value  <= fill_gain;
              lock_enable <= 1'b1;
              state       <= LOCKING;
            end
          end

        // LOCK
        LOCKING: begin
          learn <= 1'b1;
          if (lock_raw) begin
            locked <= 1'b1;
            state  <= RUN;
          end
          if (standby) begin
            held_fine <= fine;
            state     <= STANDBY;
          end
        end

        RUN: begin
          locked <= lock_raw;
          learn  <= 1'b1;
          // In-lock band steps at the thresholds, each refined from the integral's correction after it.
          // The filter adds the step to the fine code one edge after it is issued, so the band moves
          // on that same edge, and the integral is read one edge later still.
          if (step_phase == 2'd1) begin
            band       <= refining_up ? band + 6'd1 : band - 6'd1;
            step_phase <= 2'd2;
          end else if (step_phase == 2'd2) begin
            integral_after <= integral;
            refine_count   <= '0;
            step_phase     <= 2'd0;
          end else if (track_phase == '0 && integral_code >= ($signed(40'(FINE_HIGH)) <<< 24) && band != 6'd63) begin
            adjust       <= -($signed({30'd0, step_up}) <<< 22);
            refining     <= band >= step_base && band - step_base < 6'd16;
            refining_up  <= 1'b1;
            refine_index <= step_index;
            step_used    <= step_up;
            step_phase   <= 2'd1;
          end else if (track_phase == '0 && integral_code <= ($signed(40'(FINE_LOW)) <<< 24) && band != 6'd0) begin
            adjust       <= $signed({30'd0, step_down}) <<< 22;
            refining     <= band - 6'd1 >= step_base && band - 6'd1 - step_base < 6'd16;
            refining_up  <= 1'b0;
            refine_index <= step_index;
            step_used    <= step_down;
            step_phase   <= 2'd1;
          end else if (refining) begin
            refine_count <= refine_count + 10'd1;
            if (refine_count == 10'(REFINE_CYCLES - 1))
              integral_middle <= integral;
            if (refine_count == 10'(2 * REFINE_CYCLES - 1)) begin
              refining     <= 1'b0;
              refine_value <= step_refined < 0 ? 10'd0 : step_refined > 13'sd1023 ? 10'd1023 : 10'(step_refined);
              refine_up    <= refining_up;
              refine_down  <= !refining_up;
            end
          end

          // PERIOD WINDOWS
          // MODE follows the request on the next REF fall, so the window runs from the rising edge after
          // the request to the one after that. The word registered on the closing edge is still that of
          // the window before, and the period is registered on the edge after it. The filter and the
          // learning are held on the two cycles that carry those words, and no band step is issued during
          // the window, because the hold would lose its adjust.
          window_hold <= 1'b0;
          case (track_phase)
            3'd1: track_phase <= 3'd2;
            3'd2: begin
              tdc_mode    <= 1'b0;
              hold        <= 1'b1;
              learn       <= 1'b0;
              window_hold <= 1'b1;
              track_phase <= 3'd3;
            end
            3'd3: begin
              learn       <= 1'b0;
              window_hold <= 1'b1;
              track_phase <= 3'd4;
            end
            3'd4: begin
              hold        <= 1'b0;
              track_phase <= '0;
              if (!period_valid)
                period_misses <= &period_misses ? period_misses : period_misses + 8'd1;
              else if (!track_ready) begin
                window_reference <= code;
                track_ready      <= 1'b1;
              end else if (track_error > $signed({17'd0, window_reference}))
                target_offset <= target_offset + 10'sd1;
              else if (track_error < -$signed({17'd0, window_reference}))
                target_offset <= target_offset - 10'sd1;
            end
            default: begin
              track_count <= track_count + 8'd1;
              if (track_count == 8'(TRACK_CYCLES - 1) && step_phase == 2'd0) begin
                tdc_mode    <= 1'b1;
                track_phase <= 3'd1;
              end
            end
          endcase

          if (standby || command_retune) begin
            tdc_mode      <= 1'b0;
            hold          <= 1'b0;
            window_hold   <= 1'b0;
            track_phase   <= '0;
            track_count   <= '0;
            track_ready   <= 1'b0;
            target_offset <= '0;
          end

          // BAND STEP ENDED
          // The wake and the retune reload the integral, which the refinement would read as the step's
          // error. A step issued on this edge is dropped, and a step whose adjust the filter takes on
          // this edge still moves the band above.
          if (standby || command_retune) begin
            adjust     <= '0;
            refining   <= 1'b0;
            step_phase <= '0;
          end

          if (standby) begin
            held_fine <= fine;
            locked    <= 1'b0;
            state     <= STANDBY;
          end else if (command_retune) begin
            locked      <= 1'b0;
            lock_enable <= 1'b0;
            lock_clear  <= 1'b1;
            learn       <= 1'b0;
            run         <= 1'b0;
            // A table that held still is filled again where it can learn, through the cold start's
            // gain windows, fill and preset. The converter gain is measured again first, because the
            // fill's gain is checked against it and the die may have drifted since it was last taken.
            if (!sweeping && table_learns) begin
              purpose    <= REFRESH;
              use_fill   <= 1'b1;
              first_only <= 1'b1;
              tdc_mode   <= 1'b1;
              count      <= '0;
              state      <= WINDOW;
            end else begin
              purpose        <= RETUNE;
              calibrate      <= 1'b1;
              search_command <= 2'd2;
              search_start   <= 1'b1;
              count          <= '0;
              state          <= CHECK;
            end
          end
        end

        // STANDBY AND WAKE
        // Codes, integral, gains and table are held while the blocks are off.
        STANDBY: begin
          hold        <= 1'b1;
          learn       <= 1'b0;
          lock_enable <= 1'b0;
          locked      <= 1'b0;
          bias_en     <= 1'b0;
          dco_en      <= 1'b0;
          tdc_en      <= 1'b0;
          fine_preset <= held_fine;
          if (!standby) begin
            purpose    <= WAKE_UP;
            lock_clear <= 1'b1;
            count      <= '0;
            state      <= BIAS;
          end
        end

        FAIL: begin
          cal_fail    <= 1'b1;
          run         <= 1'b0;
          calibrate   <= 1'b0;
          first_only  <= 1'b0;
          lock_enable <= 1'b0;
          locked      <= 1'b0;
        end

        default: state <= MANUAL;
      endcase

      // START
      // The band search and the fill take a start only when idle and can't be stopped part way, so a
      // START that comes while either runs is held until both are idle.
      if (!automatic_mode)
        start_pending <= 1'b0;
      else if (command_start)
        start_pending <= 1'b1;

      if ((command_start || start_pending) && automatic_mode && !search_busy && !fill_busy) begin
        start_pending <= 1'b0;
        search_start  <= 1'b0;
        fill_start    <= 1'b0;
        state      <= BIAS;
        purpose    <= COLD_FILL;
        count      <= '0;
        run        <= 1'b0;
        hold       <= 1'b0;
        cal_fail   <= 1'b0;
        fail_cause <= '0;
        lock_clear <= 1'b1;
        locked     <= 1'b0;
        use_fill   <= 1'b0;
        first_only <= 1'b0;
        tdc_mode   <= 1'b0;
        window_hold   <= 1'b0;
        track_phase   <= '0;
        track_count   <= '0;
        track_ready   <= 1'b0;
        target_offset <= '0;
        period_misses <= '0;
        adjust        <= '0;
        refining      <= 1'b0;
        step_phase    <= '0;
      end
    end

endmodule
