// Testbench of the FB count: a free FB clock against REF, with reset applied while FB runs.
`timescale 1ps/1ps
module tb_fb_counter;

  localparam int FB_START = 1037;   // never on a REF edge or the release
  localparam int CYCLES   = 300;

  logic       ref_clk = 1'b0;
  logic       fb = 1'b0;
  logic       rst_n = 1'bx;
  logic [7:0] count_rise, count_fall;

  fb_counter dut (
    .fb         (fb),
    .ref_clk    (ref_clk),
    .rst_n      (rst_n),
    .count_rise (count_rise),
    .count_fall (count_fall)
  );

  // CLOCKS
  // FB is high for 150 ps, so a count taken on its falling edge would differ near a REF edge.
  always #2000 ref_clk = ~ref_clk;

  int fb_period = 3100;

  initial begin
    void'($value$plusargs("fb_period=%d", fb_period));
    #FB_START;
    forever begin
      fb = 1'b1;
      $display("F %0t", $time);
      #150 fb = 1'b0;
      #(fb_period - 150);
    end
  end

  // RESET AND LOG
  // Reset is asserted and released with FB running, the release just after a rising REF edge as the
  // logic's own reset synchroniser releases it.
  initial begin
    #500 rst_n = 1'b0;
    repeat (5) @(posedge ref_clk);
    #1 rst_n = 1'b1;
    $display("released %0t", $time);
    repeat (CYCLES) begin
      @(posedge ref_clk);
      #1 $display("R %0t %0d %0d", $time - 1, count_rise, count_fall);
    end
    $finish;
  end

endmodule
