// Gray count of FB rising edges, sampled on both REF edges.
module fb_counter (
  input  logic       fb,
  input  logic       ref_clk,
  input  logic       rst_n,
  output logic [7:0] count_rise,   // count at the REF edge of the word, Gray
  output logic [7:0] count_fall    // count half a cycle later, Gray
);

  // FB DOMAIN
  // The count is held in Gray code itself, so each FB edge changes one flip-flop. A REF sample
  // taken as it changes, or a reset released near an FB edge, is then off by at most one edge.
  logic [7:0] gray, binary, next_binary;

  assign binary      = gray ^ (gray >> 1) ^ (gray >> 2) ^ (gray >> 3) ^ (gray >> 4) ^ (gray >> 5) ^ (gray >> 6)
                       ^ (gray >> 7);
  assign next_binary = binary + 8'd1;

  always_ff @(posedge fb or negedge rst_n)
    if (!rst_n) gray <= '0;
    else        gray <= next_binary ^ (next_binary >> 1);

  // REF DOMAIN
  // Both samples are handed on with the converter word of the same REF edge.
  logic [7:0] sample_rise, sample_fall;

  always_ff @(posedge ref_clk or negedge rst_n)
    if (!rst_n) begin
      sample_rise <= '0;
      count_rise  <= '0;
      count_fall  <= '0;
    end else begin
      sample_rise <= gray;
      count_rise  <= sample_rise;
      count_fall  <= sample_fall;
    end

  always_ff @(negedge ref_clk or negedge rst_n)
    if (!rst_n) sample_fall <= '0;
    else        sample_fall <= gray;

endmodule
