// Reset test of the loop logic: every register starts unknown, and every output must be known after reset.
`timescale 1ps/1ps
module tb_reset #(
  parameter logic [7:0] CTRL = 8'h80,
  parameter int         FB_PERIOD = 0    // ps from power-up, 0 holds FB low
);

  logic               ref_clk = 1'b0;
  logic               rst_n = 1'bx;     // unknown at power-up until RST_N is driven low
  logic               running = 1'b0;
  logic               fb = 1'b0;
  logic [7:0]         reg_address = 8'h00;
  logic [5:0]         band;
  logic [7:0]         fine;
  logic [3:0]         p;
  logic               tdc_en, tdc_mode, dco_en, bias_en, lock, lol, cal_fail;
  logic [15:0]        reg_read_data;
  logic signed [15:0] phase_error;

  adpll_ctrl #(.CTRL_RESET(CTRL)) dut (
    .ref_clk        (ref_clk),
    .rst_n          (rst_n),
    .tdc_sign       (1'b0),
    .tdc_ovf        (1'b0),
    .tdc_cnt        (5'd1),
    .tdc_ph         (13'h1555),
    .tdc_fl         (3'b111),
    .fb             (fb),
    .standby        (1'b0),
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
    .reg_write_data (16'd0),
    .reg_write      (1'b0),
    .reg_read_data  (reg_read_data),
    .phase_error    (phase_error)
  );

  always #2000 if (running) ref_clk = ~ref_clk;

  if (FB_PERIOD > 0) begin : fb_clock
    always #(FB_PERIOD / 2) fb = ~fb;
  end

  // OUTPUT CHECK
  logic [59:0] outputs;
  int          unknown, checked;

  assign outputs = {band, fine, p, tdc_en, tdc_mode, dco_en, bias_en, lock, lol, cal_fail, reg_read_data,
                    phase_error};

  task automatic check(input string where);
    int count = 0;
    for (int bit_index = 0; bit_index < 60; bit_index++)
      if (outputs[bit_index] !== 1'b0 && outputs[bit_index] !== 1'b1) count++;
    if (count != 0) $display("unknown %0d bits %s", count, where);
    unknown += count;
    checked++;
  endtask

  initial begin
    unknown = 0;
    checked = 0;

    // RESET WITHOUT A CLOCK
    #100 rst_n = 1'b0;
    #900 check("in reset before any REF edge");

    // RESET WITH REF RUNNING
    running = 1'b1;
    repeat (4) @(negedge ref_clk);
    check("in reset with REF running");
    rst_n = 1'b1;

    // AFTER RELEASE
    for (int n = 0; n < 200; n++) begin
      @(negedge ref_clk);
      #500 check($sformatf("cycle %0d after release", n));
    end
    for (int address = 0; address < 256; address++) begin
      reg_address = 8'(address);
      #10 check($sformatf("read of address %0d", address));
    end

    $display("checkpoints = %0d", checked);
    $display("unknown_outputs = %0d", unknown);
    $finish;
  end

endmodule
