// Bench top that lets the Python harness drive the loop logic cycle by cycle.
`timescale 1ps/1ps
module adpll_harness_top;

  // REFERENCE
  // REF rises at 2 ns and every 4 ns after. The harness acts 1 ns after each edge, so it needs two
  // timers a cycle and never writes on an edge.
  logic ref_clk = 1'b0;

  always begin
    #2000 ref_clk = 1'b1;
    #2000 ref_clk = 1'b0;
  end

  // PINS DRIVEN BY THE HARNESS
  logic        rst_n = 1'b0;
  logic        standby = 1'b0;
  logic [22:0] converter_word = {3'b111, 13'h1555, 5'd0, 2'b00};   // FL, PH, CNT, OVF, SIGN
  logic        tdc_sign, tdc_ovf;
  logic [4:0]  tdc_cnt;
  logic [12:0] tdc_ph;
  logic [2:0]  tdc_fl;

  assign {tdc_fl, tdc_ph, tdc_cnt, tdc_ovf, tdc_sign} = converter_word;
  logic [7:0]  reg_address = '0;
  logic [15:0] reg_write_data = '0;
  logic        reg_write = 1'b0;

  // FB
  // The harness writes the delays of the FB edges that the plant has just placed, with a toggle bit on
  // top so that every write is seen, and FB rises at each delay for about one oscillator period.
  // Scheduling here costs the harness no timer of its own for each edge.
  localparam int FB_HIGH_PS = 150;

  logic        fb = 1'b0;
  logic [30:0] fb_schedule = '0;   // toggle, then two delays in ps from the write, 0 for none

  always @(fb_schedule) begin
    if (fb_schedule[14:0] != 15'd0) begin
      fb <= #(fb_schedule[14:0]) 1'b1;
      fb <= #(fb_schedule[14:0] + FB_HIGH_PS) 1'b0;
    end
    if (fb_schedule[29:15] != 15'd0) begin
      fb <= #(fb_schedule[29:15]) 1'b1;
      fb <= #(fb_schedule[29:15] + FB_HIGH_PS) 1'b0;
    end
  end

  // OUTPUTS
  logic [5:0]         band;
  logic [7:0]         fine;
  logic [3:0]         p;
  logic               tdc_en, tdc_mode, dco_en, bias_en;
  logic               lock, lol, cal_fail;
  logic [15:0]        reg_read_data;
  logic signed [15:0] phase_error;

  adpll_ctrl core (
    .ref_clk        (ref_clk),
    .rst_n          (rst_n),
    .tdc_sign       (tdc_sign),
    .tdc_ovf        (tdc_ovf),
    .tdc_cnt        (tdc_cnt),
    .tdc_ph         (tdc_ph),
    .tdc_fl         (tdc_fl),
    .fb             (fb),
    .standby        (standby),
    .band           (band),
    .fine           (fine),
    .p              (p),
    .tdc_en         (tdc_en),
    .tdc_mode       (tdc_mode),
    .dco_en         (dco_en),
    .bias_en        (bias_en),
    .lock           (lock),
    .lol            (lol),
    .cal_fail       (cal_fail),
    .reg_address    (reg_address),
    .reg_write_data (reg_write_data),
    .reg_write      (reg_write),
    .reg_read_data  (reg_read_data),
    .phase_error    (phase_error)
  );

  // OBSERVATION BUS
  // One vector for the harness to read each cycle, because every handle read costs Python time.
  logic [144:0] observed;

  assign observed = {core.sequencing.period_misses, core.sequencing.track_phase, core.count_rise, core.cancel.gain, core.filter.integral, core.sequencing.state, standby,
                     core.saturated, core.zone, core.code, phase_error, cal_fail, lol, lock, tdc_mode, tdc_en, dco_en,
                     bias_en, p, fine, band};

  // PRESETS
  // The reset values follow these nets, which the harness may overwrite before it releases RST_N.
  logic [7:0]       ctrl_preset;
  logic [5:0]       band_preset;
  logic [7:0]       fine_preset;
  logic [4:0]       n_int_preset;
  logic [19:0]      n_frac_preset;
  logic [15:0]      gain_preset;
  logic [15:0]      norm_preset;
  logic [14:0]      target_preset;
  logic [39:0]      integral_preset;
  logic [51:0][7:0] table_preset;
  logic             lock_preset;
  logic [7:0]       track_preset;
  logic [15:0]      window_preset;

  initial begin
    ctrl_preset     = core.CTRL_RESET;
    band_preset     = core.BAND_RESET;
    fine_preset     = core.FINE_RESET;
    n_int_preset    = core.N_INT_RESET;
    n_frac_preset   = core.N_FRAC_RESET;
    gain_preset     = core.GAIN_RESET;
    norm_preset     = core.NORM_RESET;
    target_preset   = core.TARGET_RESET;
    integral_preset = core.INTEGRAL_RESET;
    table_preset    = '0;
    lock_preset     = core.LOCK_RESET;
    track_preset    = core.TRACK_RESET;
    window_preset   = core.WINDOW_RESET;
    force core.ctrl_reset     = ctrl_preset;
    force core.band_reset     = band_preset;
    force core.fine_reset     = fine_preset;
    force core.n_int_reset    = n_int_preset;
    force core.n_frac_reset   = n_frac_preset;
    force core.gain_reset     = gain_preset;
    force core.norm_reset     = norm_preset;
    force core.target_reset   = target_preset;
    force core.integral_reset = integral_preset;
    force core.table_reset    = table_preset;
    force core.lock_reset     = lock_preset;
    force core.track_reset    = track_preset;
    force core.window_reset   = window_preset;
  end

endmodule
