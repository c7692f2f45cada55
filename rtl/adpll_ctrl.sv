// Loop logic of the fractional-N ADPLL, clocked by REF.
module adpll_ctrl #(
  parameter logic [6:0]  CTRL_RESET   = 7'h39,      // closed, bias, oscillator and converter on
  parameter logic [5:0]  BAND_RESET   = 6'd32,
  parameter logic [7:0]  FINE_RESET   = 8'd128,
  parameter logic [4:0]  N_INT_RESET  = 5'd22,
  parameter logic [19:0] N_FRAC_RESET = 20'd209715,  // N = 22.2
  parameter logic [15:0] GAIN_RESET   = 16'd16640,   // 65 fine LSB per UI
  parameter logic [15:0] NORM_RESET   = 16'd5251,    // 0.75 MHz fine step
  parameter logic [14:0] TARGET_RESET = 15'd872,     // 109 fine LSB
  parameter logic [39:0] INTEGRAL_RESET = '0         // 2^-24 fine code
) (
  input  logic               ref_clk,
  input  logic               rst_n,
  input  logic               tdc_sign,
  input  logic               tdc_ovf,
  input  logic [4:0]         tdc_cnt,
  input  logic [12:0]        tdc_ph,
  input  logic [2:0]         tdc_fl,
  output logic [5:0]         band,
  output logic [7:0]         fine,
  output logic [3:0]         p,
  output logic               tdc_en,
  output logic               tdc_mode,
  output logic               dco_en,
  output logic               bias_en,
  input  logic [7:0]         reg_address,
  input  logic [15:0]        reg_write_data,
  input  logic               reg_write,
  output logic [15:0]        reg_read_data,
  output logic signed [15:0] phase_error        // fine LSB, observation only
);

  // RESET SYNCHRONISER
  logic [1:0] reset_sync;
  logic       reset_n;

  always_ff @(posedge ref_clk or negedge rst_n)
    if (!rst_n) reset_sync <= 2'b00;
    else        reset_sync <= {reset_sync[0], 1'b1};

  assign reset_n = reset_sync[1];

  // RESET VALUES
  // Held on nets rather than used as parameters so that a bench can force its own presets.
  logic [6:0]       ctrl_reset;
  logic [5:0]       band_reset;
  logic [7:0]       fine_reset;
  logic [4:0]       n_int_reset;
  logic [19:0]      n_frac_reset;
  logic [15:0]      gain_reset;
  logic [15:0]      norm_reset;
  logic [14:0]      target_reset;
  logic [39:0]      integral_reset;
  logic [51:0][7:0] table_reset;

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

  // REGISTERS
  logic        close, gain_freeze, table_freeze;
  logic [7:0]  fine_preset;
  logic [4:0]  n_int;
  logic [19:0] n_frac;
  logic [15:0] gain_preset, norm;
  logic        gain_load;
  logic [14:0] target;
  logic        table_write;
  logic [5:0]  table_index;
  logic [7:0]  table_write_data, table_read_data;
  logic [19:0] gain;
  logic        acquisition, sweeping;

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
    .close            (close),
    .gain_freeze      (gain_freeze),
    .table_freeze     (table_freeze),
    .bias_en          (bias_en),
    .dco_en           (dco_en),
    .tdc_en           (tdc_en),
    .tdc_mode         (tdc_mode),
    .band             (band),
    .fine_preset      (fine_preset),
    .n_int            (n_int),
    .n_frac           (n_frac),
    .gain_preset      (gain_preset),
    .gain_load        (gain_load),
    .norm             (norm),
    .target           (target),
    .table_write      (table_write),
    .table_index      (table_index),
    .table_write_data (table_write_data),
    .table_read_data  (table_read_data),
    .gain_learnt      (gain),
    .acquisition      (acquisition),
    .sweeping         (sweeping)
  );

  // CONVERTER WORD
  // The word of the window paired with REF edge n is registered on edge n+1 together with the
  // residue that belongs to it, decoded and filtered in that cycle, and the fine code that it sets
  // leaves its register on edge n+2. The first edge after reset only loads the word.
  logic               word_sign, word_ovf, word_valid;
  logic [4:0]         word_cnt;
  logic [12:0]        word_ph;
  logic [2:0]         word_fl;
  logic signed [21:0] residue, word_residue;

  always_ff @(posedge ref_clk or negedge reset_n)
    if (!reset_n) begin
      word_sign    <= 1'b0;
      word_ovf     <= 1'b0;
      word_cnt     <= '0;
      word_ph      <= 13'h1555;     // ring at rest, code 0
      word_fl      <= 3'b111;
      word_residue <= '0;
      word_valid   <= 1'b0;
    end else begin
      word_sign    <= tdc_sign;
      word_ovf     <= tdc_ovf;
      word_cnt     <= tdc_cnt;
      word_ph      <= tdc_ph;
      word_fl      <= tdc_fl;
      word_residue <= residue;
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

  // LOOP STATE
  logic run, learn_ok;
  logic error_positive, error_negative;

  assign run      = close && !tdc_mode;
  assign learn_ok = run && word_valid && !acquisition && !saturated;

  // SUB-ZONE TABLE
  logic signed [7:0] correction;

  subzone_table subzones (
    .clk            (ref_clk),
    .rst_n          (reset_n),
    .entry_reset    (table_reset),
    .valid          (run),
    .zone           (zone),
    .correction     (correction),
    .learn          (learn_ok && !table_freeze),
    .error_positive (error_positive),
    .error_negative (error_negative),
    .sweeping       (sweeping),
    .write          (table_write),
    .index          (table_index),
    .write_data     (table_write_data),
    .read_data      (table_read_data)
  );

  // MASH AND RESIDUE CANCELLATION
  logic signed [17:0] corrected;

  mash11 mash (
    .clk         (ref_clk),
    .rst_n       (reset_n),
    .n_int       (n_int),
    .n_frac      (n_frac),
    .n_int_reset (n_int_reset),
    .p           (p),
    .residue     (residue)
  );

  qe_cancel cancel (
    .clk            (ref_clk),
    .rst_n          (reset_n),
    .gain_reset     (gain_reset),
    .load           (gain_load),
    .gain_preset    (gain_preset),
    .code           (code),
    .correction     (correction),
    .residue        (word_residue),
    .corrected      (corrected),
    .learn          (learn_ok && !gain_freeze),
    .error_positive (error_positive),
    .error_negative (error_negative),
    .gain           (gain)
  );

  // LOOP FILTER
  pi_filter filter (
    .clk            (ref_clk),
    .rst_n          (reset_n),
    .fine_reset     (fine_reset),
    .integral_reset (integral_reset),
    .run            (run),
    .hold           (!word_valid),
    .corrected      (corrected),
    .target         (target),
    .norm           (norm),
    .fine_preset    (fine_preset),
    .fine           (fine),
    .phase_error    (phase_error),
    .error_positive (error_positive),
    .error_negative (error_negative),
    .acquisition    (acquisition)
  );

endmodule
