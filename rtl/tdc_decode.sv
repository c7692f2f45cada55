// Decodes the converter's count, ring phase and fine comparators into a signed window code.
module tdc_decode (
  input  logic               sign,
  input  logic               ovf,
  input  logic [4:0]         cnt,
  input  logic [12:0]        ph,
  input  logic [2:0]         fl,
  output logic signed [12:0] code,   // window in fine LSB (a quarter stage), negative when sign = 1
  output logic [5:0]         zone,   // sub-zone k = 4*(position mod 13) + fine, 0..51
  output logic               saturated
);

  localparam logic [12:0] ODD_NODES = 13'b0_1010_1010_1010;
  localparam int unsigned FULL_SCALE = 4095;

  logic [12:0] at_rest;    // ring nodes still at their idle level
  logic [3:0]  zeros;
  logic        second_half;
  logic        wrap;
  logic [4:0]  position;   // stages passed in the current period, 0..25
  logic [3:0]  node;       // transitioning node, position mod 13
  logic [1:0]  fl_count;
  logic [1:0]  fine;
  logic [11:0] magnitude;

  // RING POSITION
  // Zeros are counted rather than searched for, so a bubble moves the position by one at most.
  // Node 0 can leave rest before node 12 reads as risen. The counter follows node 12, so that
  // state is read as the last sub-zone of the period.
  always_comb begin
    at_rest = ph ^ ODD_NODES;
    zeros = '0;
    for (int j = 0; j < 13; j++) zeros += {3'b0, ~at_rest[j]};
    second_half = at_rest[0] && !at_rest[12];
    wrap = !at_rest[0] && !at_rest[12] && zeros != 4'd13;
    if (wrap) position = 5'd25;
    else if (second_half) position = 5'd26 - {1'b0, zeros};
    else position = {1'b0, zeros};
    node = (position >= 5'd13) ? 4'(position - 5'd13) : position[3:0];
  end

  // FINE STEP
  // A falling node crosses the 3/4 comparator first, so even positions count down.
  always_comb begin
    fl_count = 2'(fl[0]) + 2'(fl[1]) + 2'(fl[2]);
    if (wrap) fine = 2'd3;
    else fine = position[0] ? fl_count : 2'd3 - fl_count;
  end

  // CODE AND ZONE
  always_comb begin
    magnitude = 12'(4 * (26 * int'(cnt) + int'(position)) + int'(fine));
    saturated = ovf;
    if (ovf) magnitude = 12'(FULL_SCALE);
    code = sign ? -$signed({1'b0, magnitude}) : $signed({1'b0, magnitude});
    zone = 6'(4 * int'(node) + int'(fine));
  end

endmodule
