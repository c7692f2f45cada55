// Lock and loss-of-lock detection on the filter's phase error.
module lock_detect #(
  parameter int LOCK_CYCLES = 64,
  parameter int LOCK_WINDOW = 8,     // fine LSB
  parameter int LOSS_CYCLES = 8,
  parameter int LOSS_WINDOW = 64     // fine LSB
) (
  input  logic               clk,
  input  logic               rst_n,
  input  logic               lock_reset,     // leave reset locked, for a bench that starts in lock
  input  logic               enable,
  input  logic               clear,          // clears a latched loss of lock
  input  logic signed [15:0] phase_error,    // fine LSB
  output logic               lock,
  output logic               lol              // latched until clear
);

  logic       near_target, far_off;
  logic [6:0] near_count;
  logic [3:0] far_count;

  assign near_target  = phase_error >= -16'(LOCK_WINDOW) && phase_error <= 16'(LOCK_WINDOW);
  assign far_off = phase_error < -16'(LOSS_WINDOW) || phase_error > 16'(LOSS_WINDOW);

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      near_count  <= lock_reset ? 7'(LOCK_CYCLES) : '0;
      far_count <= '0;
      lock          <= lock_reset;
      lol           <= 1'b0;
    end else if (!enable) begin
      near_count  <= '0;
      far_count <= '0;
      lock          <= 1'b0;
      if (clear) lol <= 1'b0;
    end else begin
      near_count  <= !near_target ? '0 : near_count == 7'(LOCK_CYCLES) ? near_count : near_count + 7'd1;
      far_count <= !far_off ? '0 : far_count == 4'(LOSS_CYCLES) ? far_count : far_count + 4'd1;
      if (lock && far_off && far_count == 4'(LOSS_CYCLES - 1)) begin
        lock <= 1'b0;
        lol  <= 1'b1;
      end else begin
        if (!lock && near_target && near_count == 7'(LOCK_CYCLES - 1)) lock <= 1'b1;
        if (clear) lol <= 1'b0;
      end
    end

endmodule
