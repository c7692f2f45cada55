// Loop logic of the fractional-N ADPLL, clocked by REF.
module adpll_ctrl #(
  parameter logic [7:0]  CTRL_RESET   = 8'h80,      // sequencer in charge, cold start after reset
  parameter logic [5:0]  BAND_RESET   = 6'd32,
  parameter logic [7:0]  FINE_RESET   = 8'd128,
  parameter logic [4:0]  N_INT_RESET  = 5'd22,
  parameter logic [19:0] N_FRAC_RESET = 20'd209715,  // N = 22.2
  parameter logic [15:0] GAIN_RESET   = 16'd16640,   // 65 fine LSB per UI
  parameter logic [15:0] NORM_RESET   = 16'd5251,    // 0.75 MHz fine step
  parameter logic [14:0] TARGET_RESET = 15'd872,     // 109 fine LSB
  parameter logic [39:0] INTEGRAL_RESET = '0,        // 2^-24 fine code
  parameter logic        LOCK_RESET   = 1'b0,       // with AUTO, leave reset locked in RUN
  parameter logic [7:0]  TRACK_RESET  = 8'd0,       // cycles of the period window count
  parameter logic [15:0] WINDOW_RESET = 16'd0       // gain window, 16 REF periods in fine LSB
) (
  input  logic               ref_clk,
  input  logic               rst_n,
  input  logic               tdc_sign,
  input  logic               tdc_ovf,
  input  logic [4:0]         tdc_cnt,
  input  logic [12:0]        tdc_ph,
  input  logic [2:0]         tdc_fl,
  input  logic               fb,                // FB from the divider, a second clock
  input  logic               standby,
  output logic [5:0]         band,
  output logic [7:0]         fine,
  output logic [3:0]         p,
  output logic               tdc_en,
  output logic               tdc_mode,
  output logic               dco_en,
  output logic               bias_en,
  output logic               lock,
  output logic               lol,
  output logic               cal_fail,
  input  logic [7:0]         reg_address,
  input  logic [15:0]        reg_write_data,
  input  logic               reg_write,
  output logic [15:0]        reg_read_data,
  output logic signed [15:0] phase_error        // fine LSB, observation only
);

  // RESET AND STANDBY SYNCHRONISERS
  logic [1:0] reset_sync, standby_sync;
  logic       reset_n, standby_now;

  always_ff @(posedge ref_clk or negedge rst_n)
    if (!rst_n) reset_sync <= 2'b00;
    else        reset_sync <= {reset_sync[0], 1'b1};

  assign reset_n = reset_sync[1];

  always_ff @(posedge ref_clk or negedge reset_n)
    if (!reset_n) standby_sync <= 2'b00;
    else          standby_sync <= {standby_sync[0], standby};

  assign standby_now = standby_sync[1];

  // RESET VALUES
  // Held on nets rather than used as parameters so that a bench can force its own presets.
  logic [7:0]       ctrl_reset;
  logic [5:0]       band_reset;
  logic [7:0]       fine_reset;
  logic [4:0]       n_int_reset;
  logic [19:0]      n_frac_reset;
  logic [15:0]      gain_reset;
  logic [15:0]      norm_reset;
  logic [14:0]      target_reset;
  logic [39:0]      integral_reset;
  logic [51:0][7:0] table_reset;
  logic             lock_reset;
  logic [7:0]       track_reset;
  logic [15:0]      window_reset;

  assign ctrl_reset   = CTRL_RESET;
  assign band_reset   = BAND_RESET;
  assign fine_reset   = FINE_RESET;
  assign n_int_reset  = N_INT_RESET;
  assign n_frac_reset = N_FRAC_RESET;
  assign gain_reset   = GAIN_RESET;
  assign norm_reset   = NORM_RESET;
  assign target_reset   = TARGET_RESET;
  assign integral_reset = INTEGRAL_RESET;
  assign table_reset    = '0;
  assign lock_reset     = LOCK_RESET;
  assign track_reset    = TRACK_RESET;
  assign window_reset   = WINDOW_RESET;

  logic start_locked;

  assign start_locked = lock_reset && ctrl_reset[7];

  // REGISTERS
  logic        automatic_mode, command_start, command_retune;
  logic        close, gain_freeze, table_freeze;
  logic        reg_bias_en, reg_dco_en, reg_tdc_en, reg_tdc_mode;
  logic [5:0]  reg_band;
  logic [7:0]  reg_fine;
  logic [4:0]  n_int;
  logic [19:0] n_frac;
  logic [15:0] gain_preset, reg_norm;
  logic        reg_gain_load;
  logic [14:0] target;
  logic        reg_table_write;
  logic [5:0]  reg_table_index;
  logic [7:0]  reg_table_data, table_read_data;
  logic [19:0] gain;
  logic        acquisition, sweeping, table_learns;
  logic        lock_raw, lock_enable, lock_clear, locked;
  logic        sequence_cal_fail;
  logic [2:0]  fail_cause;
  logic [3:0]  sequence_state;
  logic [21:0] fine_step;
  logic [15:0] window_sum;
  logic [7:0]  period_misses;

  regs registers (
    .clk              (ref_clk),
    .rst_n            (reset_n),
    .address          (reg_address),
    .write_data       (reg_write_data),
    .write            (reg_write),
    .read_data        (reg_read_data),
    .ctrl_reset       (ctrl_reset),
    .band_reset       (band_reset),
    .fine_reset       (fine_reset),
    .n_int_reset      (n_int_reset),
    .n_frac_reset     (n_frac_reset),
    .gain_reset       (gain_reset),
    .norm_reset       (norm_reset),
    .target_reset     (target_reset),
    .automatic_mode   (automatic_mode),
    .command_start    (command_start),
    .command_retune   (command_retune),
    .close            (close),
    .gain_freeze      (gain_freeze),
    .table_freeze     (table_freeze),
    .bias_en          (reg_bias_en),
    .dco_en           (reg_dco_en),
    .tdc_en           (reg_tdc_en),
    .tdc_mode         (reg_tdc_mode),
    .band             (reg_band),
    .fine_preset      (reg_fine),
    .n_int            (n_int),
    .n_frac           (n_frac),
    .gain_preset      (gain_preset),
    .gain_load        (reg_gain_load),
    .norm             (reg_norm),
    .target           (target),
    .table_write      (reg_table_write),
    .table_index      (reg_table_index),
    .table_write_data (reg_table_data),
    .table_read_data  (table_read_data),
    .gain_learnt      (gain),
    .acquisition      (acquisition),
    .sweeping         (sweeping),
    .lock             (lock),
    .lol              (lol),
    .cal_fail         (cal_fail),
    .fail_cause       (fail_cause),
    .state            (sequence_state),
    .fine_step        (fine_step),
    .window_sum       (window_sum),
    .period_misses    (period_misses)
  );

  // CONVERTER WORD
  // The word of the window paired with REF edge n is registered on edge n+1, where the residue
  // cancellation registers the prediction that belongs to it. It is decoded and filtered in that cycle,
  // and the fine code that it sets leaves its register on edge n+2. The first edge after reset only
  // loads the word.
  logic               word_sign, word_ovf, word_valid, word_carry;
  logic [4:0]         word_cnt;
  logic [12:0]        word_ph;
  logic [2:0]         word_fl;
  logic signed [21:0] residue;
  logic               carry;

  always_ff @(posedge ref_clk or negedge reset_n)
    if (!reset_n) begin
      word_sign    <= 1'b0;
      word_ovf     <= 1'b0;
      word_cnt     <= '0;
      word_ph      <= 13'h1555;     // ring at rest, code 0
      word_fl      <= 3'b111;
      word_carry   <= 1'b0;
      word_valid   <= 1'b0;
    end else begin
      word_sign    <= tdc_sign;
      word_ovf     <= tdc_ovf;
      word_cnt     <= tdc_cnt;
      word_ph      <= tdc_ph;
      word_fl      <= tdc_fl;
      word_carry   <= carry;
      word_valid   <= 1'b1;
    end

  logic signed [12:0] code;
  logic [5:0]         zone;
  logic               saturated;

  tdc_decode decode (
    .sign      (word_sign),
    .ovf       (word_ovf),
    .cnt       (word_cnt),
    .ph        (word_ph),
    .fl        (word_fl),
    .code      (code),
    .zone      (zone),
    .saturated (saturated)
  );

  // FB COUNT
  logic [7:0] count_rise, count_fall;

  fb_counter fb_count (
    .fb         (fb),
    .ref_clk    (ref_clk),
    .rst_n      (reset_n),
    .count_rise (count_rise),
    .count_fall (count_fall)
  );

  // SEQUENCER
  logic               sequence_bias_en, sequence_dco_en, sequence_tdc_en, sequence_tdc_mode;
  logic               sequence_run, sequence_hold, sequence_learn, window_hold;
  logic [14:0]        sequence_target;
  logic               first_only, calibrate, use_fill, mash_clear;
  logic [19:0]        mash_start;
  logic [4:0]         fill_n_int;
  logic [5:0]         sequence_band;
  logic [7:0]         sequence_fine;
  logic [15:0]        sequence_norm, sequence_gain;
  logic               sequence_gain_load, integral_load;
  logic signed [39:0] integral_value, adjust, integral;
  logic               fill_write;
  logic [5:0]         fill_index;
  logic signed [7:0]  fill_entry;
  logic               store_held, fill_store_write, fill_store_clear;
  logic [5:0]         fill_store_address;
  logic [23:0]        fill_store_data, store_read;

  sequencer sequencing (
    .clk            (ref_clk),
    .rst_n          (reset_n),
    .start_locked   (start_locked),
    .band_reset     (band_reset),
    .fine_reset     (fine_reset),
    .norm_reset     (norm_reset),
    .track_reset    (track_reset),
    .window_reset   (window_reset),
    .automatic_mode (automatic_mode),
    .command_start  (command_start),
    .command_retune (command_retune),
    .standby        (standby_now),
    .n_int          (n_int),
    .n_frac         (n_frac),
    .target         (target),
    .valid          (word_valid),
    .code           (code),
    .zone           (zone),
    .saturated      (saturated),
    .sign           (word_sign),
    .count_rise     (count_rise),
    .count_fall     (count_fall),
    .carry          (word_carry),
    .fine           (fine),
    .integral       (integral),
    .gain           (gain),
    .lock_raw       (lock_raw),
    .sweeping       (sweeping),
    .table_learns   (table_learns),
    .bias_en        (sequence_bias_en),
    .dco_en         (sequence_dco_en),
    .tdc_en         (sequence_tdc_en),
    .tdc_mode       (sequence_tdc_mode),
    .run            (sequence_run),
    .hold           (sequence_hold),
    .window_hold    (window_hold),
    .target_used    (sequence_target),
    .learn          (sequence_learn),
    .first_only     (first_only),
    .calibrate      (calibrate),
    .mash_clear     (mash_clear),
    .mash_start     (mash_start),
    .use_fill       (use_fill),
    .fill_n_int     (fill_n_int),
    .band           (sequence_band),
    .fine_preset    (sequence_fine),
    .norm           (sequence_norm),
    .gain_load      (sequence_gain_load),
    .gain_value     (sequence_gain),
    .integral_load  (integral_load),
    .integral_value (integral_value),
    .adjust         (adjust),
    .lock_enable    (lock_enable),
    .lock_clear     (lock_clear),
    .locked         (locked),
    .cal_fail       (sequence_cal_fail),
    .fail_cause     (fail_cause),
    .state          (sequence_state),
    .fine_step      (fine_step),
    .window_sum     (window_sum),
    .period_misses  (period_misses),
    .store_held     (store_held),
    .store_address  (fill_store_address),
    .store_read     (store_read),
    .store_write    (fill_store_write),
    .store_data     (fill_store_data),
    .store_clear    (fill_store_clear),
    .table_write    (fill_write),
    .table_index    (fill_index),
    .table_entry    (fill_entry)
  );

  // MODE SELECTION
  // With AUTO set the sequencer drives the blocks and the loop, otherwise the registers do.
  logic        run, hold, learn_ok;
  logic [7:0]  fine_preset;
  logic [15:0] norm;
  logic [14:0] loop_target;
  logic        mash_first_only, mash_calibrate;
  logic [4:0]  mash_n_int;
  logic [19:0] mash_n_frac;

  assign bias_en         = automatic_mode ? sequence_bias_en  : reg_bias_en;
  assign dco_en          = automatic_mode ? sequence_dco_en   : reg_dco_en;
  assign band            = automatic_mode ? sequence_band     : reg_band;
  assign fine_preset     = automatic_mode ? sequence_fine     : reg_fine;
  assign norm            = automatic_mode ? sequence_norm     : reg_norm;
  assign loop_target     = automatic_mode ? sequence_target   : target;
  assign run             = automatic_mode ? sequence_run      : close && !reg_tdc_mode;
  assign hold            = !word_valid || (automatic_mode && sequence_hold);
  assign learn_ok        = run && word_valid && !acquisition && !saturated && (!automatic_mode || sequence_learn);
  assign mash_first_only = automatic_mode && first_only;
  assign mash_calibrate  = automatic_mode && calibrate;
  assign mash_n_int      = automatic_mode && use_fill ? fill_n_int : n_int;
  assign mash_n_frac     = automatic_mode && use_fill ? 20'd1024 : n_frac;

  // CONVERTER ENABLE AND MODE
  // Both change on the falling edge of REF. In lock the window of the rising edge has closed by then,
  // and with REF and FB low a change of MODE moves neither of the converter's clocks. A MODE-high window
  // opens on one rising edge and closes on the next, so MODE falls only after an even number of rising
  // edges with it high, or together with the enable.
  logic tdc_en_next, tdc_mode_next, mode_window_open;

  assign tdc_en_next   = automatic_mode ? sequence_tdc_en   : reg_tdc_en;
  assign tdc_mode_next = automatic_mode ? sequence_tdc_mode : reg_tdc_mode;

  always_ff @(posedge ref_clk or negedge reset_n)
    if (!reset_n)                mode_window_open <= 1'b0;
    else if (tdc_en && tdc_mode) mode_window_open <= !mode_window_open;
    else                         mode_window_open <= 1'b0;

  // The reset values are those of the registers and the sequencer, so that the converter of a loop held
  // in reset keeps converting.
  always_ff @(negedge ref_clk or negedge reset_n)
    if (!reset_n) begin
      tdc_en   <= ctrl_reset[7] ? start_locked : ctrl_reset[5];
      tdc_mode <= !ctrl_reset[7] && ctrl_reset[6];
    end else begin
      tdc_en <= tdc_en_next;
      if (!mode_window_open || !tdc_en_next)
        tdc_mode <= tdc_mode_next;
    end

  // SUB-ZONE TABLE
  logic signed [7:0] correction;
  logic              error_positive, error_negative;
  logic              table_write;
  logic [5:0]        table_index;
  logic [7:0]        table_data;
  logic              table_store_write, table_store_clear;
  logic [23:0]       table_store_data;

  assign table_write = reg_table_write || fill_write;
  assign table_index = fill_write ? fill_index : reg_table_index;
  assign table_data  = fill_write ? fill_entry : reg_table_data;

  subzone_table subzones (
    .clk            (ref_clk),
    .rst_n          (reset_n),
    .entry_reset    (table_reset),
    .valid          (run && word_valid),
    .zone           (zone),
    .correction     (correction),
    .carry          (word_carry),
    .fraction       (mash_n_frac),
    .learn          (learn_ok && !table_freeze),
    .error_positive (error_positive),
    .error_negative (error_negative),
    .sweeping       (sweeping),
    .near_integer   (table_learns),
    .write          (table_write),
    .index          (table_index),
    .write_data     (table_data),
    .read_data      (table_read_data),
    .store_held     (store_held),
    .store_read     (store_read),
    .store_write    (table_store_write),
    .store_data     (table_store_data),
    .store_clear    (table_store_clear)
  );

  // ZONE STORE
  // The fill holds it while it runs; the table's counts use it the rest of the time.
  zone_store store (
    .clk        (ref_clk),
    .rst_n      (reset_n),
    .address    (store_held ? fill_store_address : zone),
    .read_data  (store_read),
    .write      (store_held ? fill_store_write : table_store_write),
    .write_data (store_held ? fill_store_data : table_store_data),
    .clear      (store_held ? fill_store_clear : table_store_clear)
  );

  // MASH AND RESIDUE CANCELLATION
  logic signed [17:0] corrected;

  mash11 mash (
    .clk          (ref_clk),
    .rst_n        (reset_n),
    .n_int        (mash_n_int),
    .n_frac       (mash_n_frac),
    .n_int_reset  (n_int_reset),
    .n_frac_reset (n_frac_reset),
    .first_only   (mash_first_only),
    .calibrate    (mash_calibrate),
    .clear        (automatic_mode && mash_clear),
    .clear_value  (mash_start),
    .carry        (carry),
    .p            (p),
    .residue      (residue)
  );

  qe_cancel cancel (
    .clk            (ref_clk),
    .rst_n          (reset_n),
    .gain_reset     (gain_reset),
    .load           (reg_gain_load || sequence_gain_load),
    .gain_preset    (sequence_gain_load ? sequence_gain : gain_preset),
    .code           (code),
    .correction     (correction),
    .residue        (residue),
    .corrected      (corrected),
    .learn          (learn_ok && !gain_freeze),
    .error_positive (error_positive),
    .error_negative (error_negative),
    .gain           (gain)
  );

  // LOOP FILTER
  logic signed [15:0] filter_error, error_kept;
  logic               window_after;

  pi_filter filter (
    .clk            (ref_clk),
    .rst_n          (reset_n),
    .fine_reset     (fine_reset),
    .integral_reset (integral_reset),
    .run            (run),
    .hold           (hold),
    .acquire        (1'b0),
    .integral_load  (automatic_mode && integral_load),
    .integral_value (integral_value),
    .adjust         (automatic_mode ? adjust : 40'sd0),
    .corrected      (corrected),
    .target         (loop_target),
    .norm           (norm),
    .fine_preset    (fine_preset),
    .fine           (fine),
    .phase_error    (filter_error),
    .error_positive (error_positive),
    .error_negative (error_negative),
    .acquisition    (acquisition),
    .integral       (integral)
  );

  // PHASE ERROR SEEN
  // The filter's errors of the cycles that carry a period window's stale word and its period are not
  // phase errors, so the last error before them is kept.
  always_ff @(posedge ref_clk or negedge reset_n)
    if (!reset_n) begin
      window_after <= 1'b0;
      error_kept   <= '0;
    end else begin
      window_after <= automatic_mode && window_hold;
      error_kept   <= phase_error;
    end

  assign phase_error = window_after ? error_kept : filter_error;

  // LOCK
  lock_detect lock_detector (
    .clk         (ref_clk),
    .rst_n       (reset_n),
    .lock_reset  (start_locked),
    .enable      (automatic_mode ? lock_enable : run),
    .clear       (lock_clear),
    .phase_error (phase_error),
    .lock        (lock_raw),
    .lol         (lol)
  );

  assign lock     = automatic_mode ? locked : lock_raw;
  assign cal_fail = sequence_cal_fail;

endmodule
