`timescale 1ps/1fs
// Bench-only loop top: the logic plus behavioural blocks that stand in for transistor blocks not yet in the loop.
module loop_cosim (
  input  wire [26:0] din,
  output wire [17:0] dout_high,
  output wire [21:0] dout_low
);

  // din[24:0] as the logic's own vector, din[25] FB and din[26] DIVCLK from transistor blocks.
  // dout_low as the logic's own, dout_high the phase error with the behavioural FB and CLK above it.
  // Icarus's shim passes at most 32 bits a port, and the first node of a list is the top bit.

  // Bridged inputs pass through an unknown level, so an edge counts only when the level is known.
  wire ref_clk = din[0] === 1'b1;
  wire fb_in = din[25] === 1'b1;
  wire clock_in = din[26] === 1'b1;

  reg use_dco, use_mmd, use_tdc;   // 1 where the behavioural block is in the loop
  integer file, status, flag_dco, flag_mmd, flag_tdc;

  initial begin
    flag_dco = 0;
    flag_mmd = 0;
    flag_tdc = 0;
    file = $fopen("blocks.txt", "r");
    if (file == 0) begin
      $display("loop_cosim: no blocks.txt");
      $finish;
    end
    status = $fscanf(file, "%d %d %d", flag_dco, flag_mmd, flag_tdc);
    $fclose(file);
    if (status != 3) begin
      $display("loop_cosim: blocks.txt has %0d of 3 flags", status);
      $finish;
    end
    use_dco = flag_dco != 0;
    use_mmd = flag_mmd != 0;
    use_tdc = flag_tdc != 0;
  end

  wire [37:0] logic_out;
  wire [24:0] logic_in;
  wire        model_clk, model_fb;
  wire        tdc_sign, tdc_ovf;
  wire [4:0]  tdc_cnt;
  wire [12:0] tdc_ph;
  wire [2:0]  tdc_fl;

  // BEHAVIOURAL BLOCKS
  dco_model u_dco (
    .en   (logic_out[20] & use_dco),
    .band (logic_out[5:0]),
    .fine (logic_out[13:6]),
    .clk  (model_clk)
  );

  wire divider_clk = use_dco ? model_clk : clock_in;

  mmd_model u_mmd (
    .clk (divider_clk),
    .p   (logic_out[17:14]),
    .fb  (model_fb)
  );

  wire converter_fb = use_mmd ? model_fb : fb_in;

  tdc_model u_tdc (
    .\ref    (ref_clk),
    .fb      (converter_fb),
    .en      (logic_out[18] & use_tdc),
    .mode    (logic_out[19]),
    .sign    (tdc_sign),
    .ovf     (tdc_ovf),
    .cnt     (tdc_cnt),
    .ph      (tdc_ph),
    .fl      (tdc_fl)
  );

  // LOGIC
  assign logic_in = use_tdc ? {tdc_fl, tdc_ph, tdc_cnt, tdc_ovf, tdc_sign, din[1:0]} : din[24:0];

  adpll_cosim u_logic (
    .din       (logic_in),
    .dout_high (logic_out[37:22]),
    .dout_low  (logic_out[21:0])
  );

  assign dout_high = {model_clk, model_fb, logic_out[37:22]};
  assign dout_low  = logic_out[21:0];

  // CYCLE LOG FOR THE BENCH
  integer log_file;
  initial log_file = $fopen("logic.log", "w");

  // No delays here: d_cosim cannot take back a Verilog time step that ngspice rejects later.
  // Fine code and phase error are logged at the falling edge after they settle, P at the rising edge
  // after its launch.
  always @(negedge ref_clk) begin
    $fdisplay(log_file, "C %0.3f %0d %0d %0d", $realtime, logic_out[13:6], logic_out[5:0], $signed(logic_out[37:22]));
    $fflush(log_file);
  end

  always @(posedge ref_clk) begin
    $fdisplay(log_file, "P %0.3f %0d", $realtime, logic_out[17:14]);
    $fflush(log_file);
  end

endmodule
