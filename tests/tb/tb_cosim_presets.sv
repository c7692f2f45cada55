// Testbench of the d_cosim wrapper's presets, run from a folder that holds presets.txt.
`timescale 1ps/1fs
module tb_cosim_presets;

  logic [25:0] din = '0;
  logic [15:0] dout_high;
  logic [21:0] dout_low;

  adpll_cosim wrapper (
    .din       (din),
    .dout_high (dout_high),
    .dout_low  (dout_low)
  );

  always #2000 din[0] = ~din[0];

  initial begin
    // Converter at rest, code 0.
    din[21:9]  = 13'h1555;
    din[24:22] = 3'b111;
    #10;
    $display("reset_integral = %0d", $signed(wrapper.logic_core.filter.integral));
    $display("reset_fine = %0d", dout_low[13:6]);
    $display("reset_gear = %0d", wrapper.logic_core.filter.acquisition);
    $display("reset_state = %0d", wrapper.logic_core.sequencing.state);
    $display("reset_tdc_en = %0d", dout_low[18]);
    $display("reset_window = %0d", wrapper.logic_core.sequencing.window_sum);
    #9000 din[1] = 1'b1;
    repeat (3) @(posedge din[0]);
    #100 $display("hold_fine = %0d", dout_low[13:6]);
    $display("hold_integral = %0d", $signed(wrapper.logic_core.filter.integral));
    @(posedge din[0]);
    #100 $display("first_fine = %0d", dout_low[13:6]);
    $display("first_integral = %0d", $signed(wrapper.logic_core.filter.integral));
    $display("first_gear = %0d", wrapper.logic_core.filter.acquisition);
    $display("first_track = %0d", wrapper.logic_core.sequencing.track_count);

    // FB ON DIN[25]
    // Four clean pulses and one through X, as an adc_bridge hands over a slow edge.
    repeat (4) begin
      #300 din[25] = 1'b1;
      #150 din[25] = 1'b0;
    end
    #300 din[25] = 1'bx;
    #20  din[25] = 1'b1;
    #150 din[25] = 1'b0;
    repeat (2) @(posedge din[0]);
    #100 $display("fb_count = %0d", wrapper.logic_core.count_rise);
    $finish;
  end

endmodule
