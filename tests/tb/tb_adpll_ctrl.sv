// Testbench of the top: reset values, two-cycle latency and the register port.
`timescale 1ps/1ps
module tb_adpll_ctrl;

  logic               ref_clk = 1'b0;
  logic               rst_n = 1'b0;
  logic [5:0]         band;
  logic [7:0]         fine;
  logic [3:0]         p;
  logic               tdc_en, tdc_mode, dco_en, bias_en;
  logic [7:0]         reg_address = 8'h00;
  logic [15:0]        reg_write_data = '0;
  logic               reg_write = 1'b0;
  logic [15:0]        reg_read_data;
  logic signed [15:0] phase_error;
  logic [4:0]         tdc_cnt;
  logic [12:0]        tdc_ph;
  logic [2:0]         tdc_fl;

  // Integer channel, so the residue stays at zero.
  adpll_ctrl #(.CTRL_RESET(8'h39), .N_FRAC_RESET(20'd0)) dut (
    .ref_clk        (ref_clk),
    .rst_n          (rst_n),
    .tdc_sign       (1'b0),
    .tdc_ovf        (1'b0),
    .tdc_cnt        (tdc_cnt),
    .tdc_ph         (tdc_ph),
    .tdc_fl         (tdc_fl),
    .fb             (1'b0),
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
    .reg_address    (reg_address),
    .reg_write_data (reg_write_data),
    .reg_write      (reg_write),
    .reg_read_data  (reg_read_data),
    .phase_error    (phase_error)
  );

  always #2000 ref_clk = ~ref_clk;

  // Converter pins for a REF-first window of the given length in fine LSB.
  task automatic set_reading(input int code);
    int position, fine;
    tdc_cnt  = 5'(code / 104);
    position = (code % 104) / 4;
    fine     = code % 4;
    for (int j = 0; j < 13; j++)
      tdc_ph[j] = (position < 13 ? j >= position : j < position - 13) ^ j[0];
    tdc_fl = 3'((1 << (position[0] ? fine : 3 - fine)) - 1);
  endtask

  initial set_reading(109);

  task automatic write_register(input logic [7:0] address, input logic [15:0] data);
    @(negedge ref_clk);
    reg_address    = address;
    reg_write_data = data;
    reg_write      = 1'b1;
    @(negedge ref_clk);
    reg_write      = 1'b0;
  endtask

  task automatic read_register(input string name, input logic [7:0] address);
    @(negedge ref_clk);
    reg_address = address;
    #100 $display("%s = %0d", name, $signed(reg_read_data));
  endtask

  logic [37:0] outputs;
  int          unknown;

  initial begin
    // RESET
    repeat (3) @(posedge ref_clk);
    #100;
    outputs = {band, fine, p, tdc_en, tdc_mode, dco_en, bias_en, phase_error};
    unknown = 0;
    for (int bit_index = 0; bit_index < 38; bit_index++)
      if (outputs[bit_index] !== 1'b0 && outputs[bit_index] !== 1'b1) unknown++;
    $display("reset_unknown_bits = %0d", unknown);
    $display("reset_band = %0d", band);
    $display("reset_fine = %0d", fine);
    $display("reset_p = %0d", p);
    $display("reset_enables = %0d%0d%0d%0d", bias_en, dco_en, tdc_mode, tdc_en);
    #1000 rst_n = 1'b1;

    // LATENCY
    // The reading changes just after edge n. Edge n+1 registers it, and its fine code must appear on edge n+2.
    repeat (6) @(posedge ref_clk);
    $display("settled_fine = %0d", fine);
    $display("settled_error = %0d", phase_error);
    #100 set_reading(129);
    @(posedge ref_clk);
    #100 $display("latency_one = %0d", fine);
    @(posedge ref_clk);
    #100 $display("latency_two = %0d", fine);
    $display("latency_error = %0d", phase_error);
    set_reading(109);

    // REGISTER PORT
    write_register(8'h01, 16'd17);
    $display("band_written = %0d", band);
    read_register("band_read", 8'h01);
    write_register(8'h45, 16'hfffd);
    read_register("table5_read", 8'h45);
    read_register("n_frac_high_read", 8'h05);
    read_register("gain_read", 8'h06);

    // OPEN AND CLOSE
    write_register(8'h00, 16'h38);
    @(posedge ref_clk);
    #100 $display("open_fine = %0d", fine);
    write_register(8'h00, 16'h39);
    read_register("close_status", 8'h09);
    repeat (40) @(posedge ref_clk);
    read_register("late_status", 8'h09);
    $finish;
  end

endmodule
