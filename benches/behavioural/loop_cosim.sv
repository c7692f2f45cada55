`timescale 1ps/1fs
// Bench-only loop top: the logic inside ngspice, with a cycle log for the loop bench.
module loop_cosim (
  input  wire [25:0] din,
  output wire [15:0] dout_high,
  output wire [21:0] dout_low
);

  // Icarus's shim passes at most 32 bits a port, and the first node of a list is the top bit, so
  // the high part of the output comes first.

  // LOGIC
  adpll_cosim u_logic (
    .din       (din),
    .dout_high (dout_high),
    .dout_low  (dout_low)
  );

  // CONVERTER MONITOR
  // A decode of its own on the converter pins, so the log does not depend on the logic's hierarchy.
  logic signed [12:0] monitor_code;
  logic [5:0]         monitor_zone;
  logic               monitor_saturated;

  tdc_decode monitor (
    .sign      (din[2]),
    .ovf       (din[3]),
    .cnt       (din[8:4]),
    .ph        (din[21:9]),
    .fl        (din[24:22]),
    .code      (monitor_code),
    .zone      (monitor_zone),
    .saturated (monitor_saturated)
  );

  // CYCLE LOG
  // An adc_bridge input between its thresholds reads as X, and both 0 to X and X to 1 are edges,
  // so REF counts only when known.
  wire ref_clk = din[0] === 1'b1;
  integer log_file;

  initial log_file = $fopen("logic.log", "w");

  // No delays here: d_cosim cannot take back a Verilog time step that ngspice rejects later.
  // Fine code and phase error are logged at the falling edge after they settle. P is logged at the
  // rising edge after its launch, with the converter pins as the logic registers them there and
  // TDC_MODE, which changes on falling edges.
  always @(negedge ref_clk) begin
    $fdisplay(log_file, "C %0.3f %0d %0d %0d", $realtime, dout_low[13:6], dout_low[5:0], $signed(dout_high));
    $fflush(log_file);
  end

  always @(posedge ref_clk) begin
    $fdisplay(log_file, "P %0.3f %0d %0d %0d %0d", $realtime, dout_low[17:14], monitor_saturated || din[3] === 1'b1,
              monitor_code, dout_low[19]);
    $fflush(log_file);
  end

endmodule
