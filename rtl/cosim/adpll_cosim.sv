// Bench-only wrapper that runs the loop logic inside ngspice through d_cosim.
`timescale 1ps/1fs
module adpll_cosim (
  input  logic [25:0] din,
  output logic [15:0] dout_high,   // dout[37:22]
  output logic [21:0] dout_low     // dout[21:0]
);

  // Icarus's d_cosim shim passes at most 32 bits a port, so the 38-bit output vector is split in
  // two ports. The shim maps the first node of an XSPICE list to the most significant bit of the
  // first port, so with the high part declared first the list still runs from dout[37] to dout[0].

  // PRESETS
  // Presets from presets.txt become the reset values of the registers. After they are forced,
  // one clock pulse under reset loads them, so the outputs show them from 2 ps on. INTEGRAL is the
  // filter's integral in 2^-24 fine code, a signed 32-bit value that is sign-extended. LOCK 1 with AUTO set
  // starts the sequencer locked in RUN, with TRACK_COUNT cycles of its period window count gone and
  // GAIN_WINDOW as the gain window.
  string            name, suffix;
  integer           file, status, value, index;
  logic [7:0]       ctrl_value;
  logic [5:0]       band_value;
  logic [7:0]       fine_value;
  logic [4:0]       n_int_value;
  logic [19:0]      n_frac_value;
  logic [15:0]      gain_value;
  logic [15:0]      norm_value;
  logic [14:0]      target_value;
  logic [39:0]      integral_value;
  logic [51:0][7:0] table_value;
  logic             lock_value;
  logic [7:0]       track_value;
  logic [15:0]      window_value;
  logic             loaded = 1'b0;
  logic             load_pulse = 1'b0;

  initial begin
    ctrl_value   = logic_core.CTRL_RESET;
    band_value   = logic_core.BAND_RESET;
    fine_value   = logic_core.FINE_RESET;
    n_int_value  = logic_core.N_INT_RESET;
    n_frac_value = logic_core.N_FRAC_RESET;
    gain_value   = logic_core.GAIN_RESET;
    norm_value   = logic_core.NORM_RESET;
    target_value = logic_core.TARGET_RESET;
    integral_value = logic_core.INTEGRAL_RESET;
    table_value  = '0;
    lock_value   = logic_core.LOCK_RESET;
    track_value  = logic_core.TRACK_RESET;
    window_value = logic_core.WINDOW_RESET;

    file = $fopen("presets.txt", "r");
    if (file == 0)
      $fatal(1, "adpll_cosim: no presets.txt in the working folder");
    while (!$feof(file)) begin
      status = $fscanf(file, "%s %d\n", name, value);
      if (status != 2)
        $fatal(1, "adpll_cosim: unreadable line in presets.txt");
      if (name.len() > 5 && name.substr(0, 4) == "TABLE") begin
        suffix = name.substr(5, name.len() - 1);
        index  = suffix.atoi();
        if (index < 0 || index > 51)
          $fatal(1, "adpll_cosim: no table entry %s", name);
        table_value[index] = 8'(value);
      end else if (name == "CTRL")     ctrl_value   = 8'(value);
      else if (name == "BAND")         band_value   = 6'(value);
      else if (name == "FINE")         fine_value   = 8'(value);
      else if (name == "N_INT")        n_int_value  = 5'(value);
      else if (name == "N_FRAC")       n_frac_value = 20'(value);
      else if (name == "TDC_GAIN")     gain_value   = 16'(value);
      else if (name == "NORM")         norm_value   = 16'(value);
      else if (name == "PHASE_TARGET") target_value = 15'(value);
      else if (name == "INTEGRAL")     integral_value = 40'(value);
      else if (name == "LOCK")         lock_value   = 1'(value);
      else if (name == "TRACK_COUNT")  track_value  = 8'(value);
      else if (name == "GAIN_WINDOW")  window_value = 16'(value);
      else
        $fatal(1, "adpll_cosim: unknown preset %s", name);
    end
    $fclose(file);

    force logic_core.ctrl_reset   = ctrl_value;
    force logic_core.band_reset   = band_value;
    force logic_core.fine_reset   = fine_value;
    force logic_core.n_int_reset  = n_int_value;
    force logic_core.n_frac_reset = n_frac_value;
    force logic_core.gain_reset   = gain_value;
    force logic_core.norm_reset   = norm_value;
    force logic_core.target_reset = target_value;
    force logic_core.integral_reset = integral_value;
    force logic_core.table_reset  = table_value;
    force logic_core.lock_reset   = lock_value;
    force logic_core.track_reset  = track_value;
    force logic_core.window_reset = window_value;

    #1 load_pulse = 1'b1;
    #1 load_pulse = 1'b0;
    loaded = 1'b1;
  end

  // CLOCKS AND RESET
  // An adc_bridge reports an unknown level while its input is between in_low and in_high, and both
  // 0 to X and X to 1 are rising edges. REF, FB and RST_N count as 1 only when known to be 1, to
  // avoid clocking the logic twice on each edge.
  logic ref_clk, fb, reset_n;

  assign ref_clk = din[0] === 1'b1 || load_pulse;
  assign fb      = din[25] === 1'b1;
  assign reset_n = din[1] === 1'b1 && loaded;

  // LOGIC
  logic [5:0]         band;
  logic [7:0]         fine;
  logic [3:0]         p;
  logic               tdc_en, tdc_mode, dco_en, bias_en;
  logic signed [15:0] phase_error;
  logic [15:0]        read_data;

  adpll_ctrl logic_core (
    .ref_clk        (ref_clk),
    .rst_n          (reset_n),
    .tdc_sign       (din[2]),
    .tdc_ovf        (din[3]),
    .tdc_cnt        (din[8:4]),
    .tdc_ph         (din[21:9]),
    .tdc_fl         (din[24:22]),
    .fb             (fb),
    .standby        (1'b0),
    .band           (band),
    .fine           (fine),
    .p              (p),
    .tdc_en         (tdc_en),
    .tdc_mode       (tdc_mode),
    .dco_en         (dco_en),
    .bias_en        (bias_en),
    .lock           (),
    .lol            (),
    .cal_fail       (),
    .reg_address    (8'd0),
    .reg_write_data (16'd0),
    .reg_write      (1'b0),
    .reg_read_data  (read_data),
    .phase_error    (phase_error)
  );

  assign dout_low  = {bias_en, dco_en, tdc_mode, tdc_en, p, fine, band};
  assign dout_high = phase_error;

endmodule
