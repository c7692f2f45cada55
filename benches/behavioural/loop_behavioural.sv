`timescale 1ps/1fs
// Bench-only loop top with the behavioural divider beside the logic.
module loop_behavioural (
  input  wire [25:0] din,
  input  wire [1:0]  div_in,
  output wire [15:0] dout_high,
  output wire [21:0] dout_low,
  output wire [1:0]  div_out
);

  loop_cosim u_loop (
    .din       (din),
    .dout_high (dout_high),
    .dout_low  (dout_low)
  );

  loop_divider u_divider (
    .div_in  (div_in),
    .p       (dout_low[17:14]),
    .div_out (div_out)
  );

endmodule
