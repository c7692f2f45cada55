// Sub-zone correction table of the converter with background sign-sign LMS over whole MASH sweeps.
module subzone_table #(
  parameter int SUM_WIDTH = 10,   // readings of a zone counted in one sweep, and their error-sign sum
  parameter int DEAD_BAND = 1     // a zone steps when its sum exceeds 2^-DEAD_BAND of its readings
) (
  input  logic                   clk,
  input  logic                   rst_n,
  input  logic [51:0][7:0]       entry_reset,
  input  logic                   valid,
  input  logic [5:0]             zone,
  output logic signed [7:0]      correction,   // 1/8 fine LSB
  input  logic                   carry,        // first-stage MASH carry of this reading
  input  logic [19:0]            fraction,     // MASH fraction in use
  input  logic                   learn,
  input  logic                   error_positive,
  input  logic                   error_negative,
  output logic                   sweeping,
  output logic                   near_integer, // the fraction in use lets the table learn
  input  logic                   write,
  input  logic [5:0]             index,
  input  logic [7:0]             write_data,
  output logic [7:0]             read_data,

  // ZONE STORE, read at zone; held by the fill while it runs
  input  logic                   store_held,
  input  logic [23:0]            store_read,
  output logic                   store_write,
  output logic [23:0]            store_data,
  output logic                   store_clear
);

  localparam int ZONES    = 52;
  localparam int FRACTION = 4;    // LMS step is 1/128 fine LSB
  localparam int WIDTH    = 8 + FRACTION;

  logic signed [WIDTH-1:0] entry [ZONES];

  // LOOKUP
  logic zone_valid;

  assign zone_valid = zone < 6'(ZONES);
  assign correction = zone_valid ? entry[zone][WIDTH-1:FRACTION] : 8'sd0;
  assign read_data  = index < 6'(ZONES) ? entry[index][WIDTH-1:FRACTION] : 8'd0;

  // SWEEPS
  // The table learns only on a channel within 2^-6 of an integer. There the first-stage accumulator
  // moves slowly through every phase, so the readings sweep the zones and a zone's error is measured
  // against every other zone in the same sweep. On other channels the readings sit in clusters of
  // zones, and an entry would take up the loop's own error. A sweep ends on a carry, or, just below
  // an integer, on the one cycle without a carry.
  logic sweep_end, whole_sweep;

  assign near_integer = fraction != 20'd0 && (fraction <= 20'd16384 || fraction >= 20'd1032192);
  assign sweep_end    = fraction[19] ? !carry : carry;

  // While the fill holds the zone store the table counts nothing and no sweep is whole.
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n)                              sweeping <= 1'b0;
    else if (!valid || write || store_held)  sweeping <= 1'b0;
    else if (sweep_end)                      sweeping <= near_integer;

  assign whole_sweep = sweeping && sweep_end && near_integer;

  // ERROR SUMS
  // Each zone's error-sign sum and its readings in the sweep are kept in the zone store, read at the
  // zone of the word. A zone stops counting after 2^SUM_WIDTH - 1 readings in a sweep, which only a
  // channel nearer than about 2^-15 to an integer reaches. Whether a zone's sum exceeds half its
  // readings, in either sign, and whether it was read at all, are kept beside the store as the zone
  // counts, so that a sweep's end compares nothing.
  logic signed [SUM_WIDTH:0]  sum_at, sign, sum_next;
  logic [SUM_WIDTH-1:0]       readings_at, readings_next;
  logic [ZONES-1:0]           over_up, over_down, seen;
  logic                       counted, counting, clear, restart;
  logic                       up_next, down_next;

  assign sum_at        = store_read[SUM_WIDTH:0];
  assign readings_at   = store_read[2*SUM_WIDTH:SUM_WIDTH+1];
  assign counted       = valid && learn && zone_valid && (error_positive ^ error_negative) && !store_held;
  assign sign          = error_positive ? (SUM_WIDTH+1)'(1) : -(SUM_WIDTH+1)'(1);
  assign clear         = !valid || write;
  assign restart       = clear || sweep_end;          // every count ends; a reading on a sweep's end starts the next
  assign counting      = counted && ~&readings_at;
  assign sum_next      = restart ? sign : sum_at + sign;
  assign readings_next = restart ? SUM_WIDTH'(1) : readings_at + 1'b1;
  assign up_next   = sum_next > $signed({1'b0, readings_next >> DEAD_BAND});
  assign down_next = -sum_next > $signed({1'b0, readings_next >> DEAD_BAND});

  assign store_clear = restart && !store_held;
  assign store_write = restart ? !clear && counted : counting;
  assign store_data  = 24'({readings_next, sum_next});

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      over_up   <= '0;
      over_down <= '0;
      seen      <= '0;
    end else if (restart) begin
      over_up   <= '0;
      over_down <= '0;
      seen      <= '0;
      if (store_write) begin
        over_up[zone]   <= up_next;
        over_down[zone] <= down_next;
        seen[zone]      <= 1'b1;
      end
    end else if (store_write) begin
      over_up[zone]   <= up_next;
      over_down[zone] <= down_next;
      seen[zone]      <= 1'b1;
    end

  // STEPS DUE
  // After a whole sweep each zone read in it is due one step of the sign of its sum, when the sum
  // exceeds half the zone's readings, that is when three readings in four share a sign. Without a
  // dead band the entries wander along table shapes that the loop nulls before the error is seen,
  // by 0.4 fine LSB in 400,000 cycles on 22 + 2^-10 with one slow stage. With a band of an eighth
  // the loop's own response to a converter of two codes a stage (the composed converter at ss)
  // still passed, and the worst spur there fell from -31.6 to -29.5 dBc against -32.0 with half.
  // The steps are made in the cycles that follow, two entries at a time, one up and one down, so the
  // sum of the entries never changes and only the mean is pinned. An up step is paired with a down step where
  // one is left, otherwise with a down step on the next zone read in that sweep, taken in turn from
  // a pointer that runs on from sweep to sweep. A step on a zone paired with itself cancels.
  logic [ZONES-1:0] due_up, due_down, read, from_balance;
  logic [5:0]       balance;

  always_comb
    for (int k = 0; k < ZONES; k++) from_balance[k] = read[k] && 6'(k) >= balance;

  function automatic logic [6:0] first_set(logic [ZONES-1:0] flags);
    logic [6:0] found;
    found = '0;
    for (int k = ZONES - 1; k >= 0; k--)
      if (flags[k]) found = {1'b1, 6'(k)};
    return found;
  endfunction

  logic [6:0]              up_first, down_first, balance_first;
  logic                    up_found, down_found, stepping, at_limit;
  logic [5:0]              raise, lower;
  logic signed [WIDTH-1:0] raise_entry, lower_entry;

  assign up_first      = first_set(due_up);
  assign down_first    = first_set(due_down);
  assign balance_first = |from_balance ? first_set(from_balance) : first_set(read);
  assign up_found      = up_first[6];
  assign down_found    = down_first[6];
  assign raise         = up_found ? up_first[5:0] : balance_first[5:0];
  assign lower         = down_found ? down_first[5:0] : balance_first[5:0];
  assign raise_entry   = entry[raise];
  assign lower_entry   = entry[lower];
  assign at_limit      = raise_entry == {1'b0, {(WIDTH-1){1'b1}}} || lower_entry == {1'b1, {(WIDTH-1){1'b0}}};
  assign stepping      = valid && learn && !write && (up_found || down_found);

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      due_up   <= '0;
      due_down <= '0;
      read     <= '0;
      balance  <= '0;
    end else if (!valid || write) begin
      due_up   <= '0;
      due_down <= '0;
      read     <= '0;
    end else if (whole_sweep) begin
      due_up   <= over_up;
      due_down <= over_down;
      read     <= seen;
    end else if (stepping) begin
      if (up_found)   due_up[raise]   <= 1'b0;
      if (down_found) due_down[lower] <= 1'b0;
      if (!(up_found && down_found))
        balance <= balance_first[5:0] == 6'(ZONES - 1) ? 6'd0 : balance_first[5:0] + 6'd1;
    end

  // ENTRIES
  // A step and a write never share a cycle, so a written entry and a raised one share one bus.
  logic                    step_made;
  logic signed [WIDTH-1:0] entry_bus;

  assign step_made = stepping && raise != lower && !at_limit;
  assign entry_bus = write ? {write_data, {FRACTION{1'b0}}} : raise_entry + WIDTH'(1);

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n)
      for (int k = 0; k < ZONES; k++) entry[k] <= {entry_reset[k], {FRACTION{1'b0}}};
    else if (write || step_made)
      for (int k = 0; k < ZONES; k++)
        if (step_made && lower == 6'(k))
          entry[k] <= lower_entry - WIDTH'(1);
        else if ((write && index == 6'(k)) || (step_made && raise == 6'(k)))
          entry[k] <= entry_bus;

endmodule
