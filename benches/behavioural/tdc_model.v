`timescale 1ps/1fs

module tdc_model #(
  parameter real STAGE_PS = 11.0,     // coarse step
  parameter real OFFSET_PS = 0.0,     // fixed delay added to every window
  parameter real VALID_PS = 700.0,    // window close to registered outputs
  parameter real REARM_PS = 100.0,    // outputs to the next accepted edge
  parameter real CAP_DELAY_PS = 40.0  // count 7 to the forced close
) (
  input  wire        \ref ,   // escaped, because ref is a SystemVerilog keyword
  input  wire        fb,
  input  wire        en,
  input  wire        mode,
  output reg         sign,
  output reg         ovf,
  output reg  [4:0]  cnt,
  output reg  [12:0] ph,
  output reg  [2:0]  fl
);

  reg        open;
  reg        busy;
  reg        opened_by_fb;
  reg        capped;
  integer    generation;
  realtime   t_open;
  realtime   t_close;

  reg        next_sign;
  reg        next_ovf;
  reg [4:0]  next_cnt;
  reg [12:0] next_ph;
  reg [2:0]  next_fl;

  initial begin
    open = 0;
    busy = 0;
    opened_by_fb = 0;
    capped = 0;
    generation = 0;
    sign = 0;
    ovf = 0;
    cnt = 0;
    ph = 13'b1_0101_0101_0101;
    fl = 0;
  end

  // WINDOW
  always @(posedge \ref ) begin
    if (en && !busy) begin
      if (!open) start_window(1'b0);
      else if (mode || opened_by_fb) close_window(1'b0);
    end
  end

  always @(posedge fb) begin
    if (en && !busy && !mode) begin
      if (!open) start_window(1'b1);
      else if (!opened_by_fb) close_window(1'b0);
    end
  end

  always @(negedge en) begin
    open = 0;
    busy = 0;
    generation = generation + 1;
  end

  task start_window(input from_fb);
    begin
      open = 1;
      opened_by_fb = from_fb;
      t_open = $realtime;
      generation = generation + 1;
      if (!mode) cap_timer(generation);
    end
  endtask

  // CAP
  // A loop-mode window is closed when the count reaches 7, about 2 ns.
  task cap_timer(input integer id);
    begin
      #(7 * 26 * STAGE_PS + CAP_DELAY_PS);
      if (open && generation == id) close_window(1'b1);
    end
  endtask

  // CONVERSION
  task close_window(input by_cap);
    real    stages;
    integer total;
    integer position;
    integer periods;
    integer fine;
    integer fl_count;
    integer j;
    begin
      t_close = $realtime;
      open = 0;
      busy = 1;
      generation = generation + 1;
      capped = by_cap;

      stages = (t_close - t_open + OFFSET_PS) / STAGE_PS;
      total = $rtoi(stages);
      fine = $rtoi((stages - total) * 4.0);
      if (fine > 3) fine = 3;
      periods = total / 26;
      position = total % 26;

      next_sign = opened_by_fb;
      next_ovf = by_cap || periods > 31;
      next_cnt = periods[4:0];
      for (j = 0; j < 13; j = j + 1) begin
        if (position < 13) next_ph[j] = (j >= position) ^ j[0];
        else next_ph[j] = (j < position - 13) ^ j[0];
      end
      fl_count = position[0] ? fine : 3 - fine;
      next_fl = (fl_count == 0) ? 3'b000 : (fl_count == 1) ? 3'b001 : (fl_count == 2) ? 3'b011 : 3'b111;

      readout;
    end
  endtask

  // OUTPUT REGISTER
  task readout;
    begin
      #(VALID_PS);
      sign = next_sign;
      ovf = next_ovf;
      cnt = next_cnt;
      ph = next_ph;
      fl = next_fl;
      #(REARM_PS);
      busy = 0;
    end
  endtask

endmodule
