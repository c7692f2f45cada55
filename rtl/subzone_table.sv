// Sub-zone correction table of the converter with background sign-sign LMS.
module subzone_table #(
  parameter int WINDOW    = 64,   // cycles per sweep check
  parameter int MIN_ZONES = 16    // zones a window must visit to allow learning
) (
  input  logic                   clk,
  input  logic                   rst_n,
  input  logic [51:0][7:0]       entry_reset,
  input  logic                   valid,
  input  logic [5:0]             zone,
  output logic signed [7:0]      correction,   // 1/8 fine LSB
  input  logic                   learn,
  input  logic                   error_positive,
  input  logic                   error_negative,
  output logic                   sweeping,
  input  logic                   write,
  input  logic [5:0]             index,
  input  logic [7:0]             write_data,
  output logic [7:0]             read_data
);

  localparam int ZONES    = 52;
  localparam int FRACTION = 4;    // LMS step is 1/128 fine LSB
  localparam int WIDTH    = 8 + FRACTION;

  logic signed [WIDTH-1:0] entry [ZONES];

  // LOOKUP
  logic                    zone_valid;
  logic signed [WIDTH-1:0] zone_entry, balance_entry;
  logic [5:0]              balance;

  assign zone_valid    = zone < 6'(ZONES);
  assign zone_entry    = zone_valid ? entry[zone] : '0;
  assign balance_entry = entry[balance];
  assign correction    = zone_entry[WIDTH-1:FRACTION];
  assign read_data     = index < 6'(ZONES) ? entry[index][WIDTH-1:FRACTION] : 8'd0;

  // SWEEP CHECK
  // Learning is allowed only in the window after one that visited enough zones. On an integer
  // channel the readings sit in one or two zones, and an entry would learn the loop's own phase.
  logic [ZONES-1:0] visited;
  logic [6:0]       window_count;
  logic [5:0]       new_zones;
  logic             first_visit;

  assign first_visit = zone_valid && !visited[zone];

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      visited      <= '0;
      window_count <= '0;
      new_zones    <= '0;
      sweeping     <= 1'b0;
    end else if (!valid) begin
      visited      <= '0;
      window_count <= '0;
      new_zones    <= '0;
      sweeping     <= 1'b0;
    end else if (window_count == 7'(WINDOW - 1)) begin
      visited      <= '0;
      window_count <= '0;
      new_zones    <= '0;
      sweeping     <= 7'(new_zones) + 7'(first_visit) >= 7'(MIN_ZONES);
    end else begin
      window_count <= window_count + 7'd1;
      if (first_visit) begin
        visited[zone] <= 1'b1;
        new_zones     <= new_zones + 6'd1;
      end
    end

  // BALANCED UPDATE
  // Each step of the zone's entry is matched by the opposite step of the entry at a rotating
  // pointer. The sum of the entries never changes, so the mean stays where the presets put it
  // and no slope is imposed.
  logic                    update;
  logic signed [WIDTH-1:0] step;
  logic                    at_limit;
  logic signed [WIDTH-1:0] zone_next, balance_next;

  assign step     = error_positive ? WIDTH'(1) : -WIDTH'(1);
  assign at_limit = error_positive
                  ? (zone_entry == {1'b0, {(WIDTH-1){1'b1}}} || balance_entry == {1'b1, {(WIDTH-1){1'b0}}})
                  : (zone_entry == {1'b1, {(WIDTH-1){1'b0}}} || balance_entry == {1'b0, {(WIDTH-1){1'b1}}});
  assign zone_next    = zone_entry + step;
  assign balance_next = balance_entry - step;
  assign update   = valid && learn && sweeping && zone_valid && !write
                  && (error_positive ^ error_negative) && balance != zone && !at_limit;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n)
      balance <= '0;
    else if (valid && learn && sweeping && zone_valid && (error_positive ^ error_negative))
      balance <= balance == 6'(ZONES - 1) ? 6'd0 : balance + 6'd1;

  // ENTRIES
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n)
      for (int k = 0; k < ZONES; k++) entry[k] <= {entry_reset[k], {FRACTION{1'b0}}};
    else if (write && index < 6'(ZONES))
      entry[index] <= {write_data, {FRACTION{1'b0}}};
    else if (update) begin
      entry[zone]    <= zone_next;
      entry[balance] <= balance_next;
    end

endmodule
