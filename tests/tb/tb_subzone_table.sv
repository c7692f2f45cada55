// Testbench of the sub-zone table with its zone store: learning over whole sweeps with the mean held,
// and the freezes.
`timescale 1ps/1ps
module tb_subzone_table;

  logic                clk = 1'b0;
  logic                rst_n = 1'b0;
  logic [51:0][7:0]    entry_reset;
  logic                valid = 1'b1;
  logic                learn = 1'b1;
  logic [5:0]          zone = '0;
  logic                carry = 1'b0;
  logic [19:0]         fraction = '0;
  logic                error_positive = 1'b0;
  logic                error_negative = 1'b0;
  logic                write = 1'b0;
  logic [5:0]          index = '0;
  logic [7:0]          write_data = '0;
  logic signed [7:0]   correction;
  logic [7:0]          read_data;
  logic                sweeping;
  logic                store_write, store_clear;
  logic [23:0]         store_read, store_data;

  subzone_table dut (
    .clk            (clk),
    .rst_n          (rst_n),
    .entry_reset    (entry_reset),
    .valid          (valid),
    .zone           (zone),
    .correction     (correction),
    .carry          (carry),
    .fraction       (fraction),
    .learn          (learn),
    .error_positive (error_positive),
    .error_negative (error_negative),
    .sweeping       (sweeping),
    .write          (write),
    .index          (index),
    .write_data     (write_data),
    .read_data      (read_data),
    .store_held     (1'b0),
    .store_read     (store_read),
    .store_write    (store_write),
    .store_data     (store_data),
    .store_clear    (store_clear)
  );

  zone_store store (
    .clk        (clk),
    .rst_n      (rst_n),
    .address    (zone),
    .read_data  (store_read),
    .write      (store_write),
    .write_data (store_data),
    .clear      (store_clear)
  );

  always #2000 clk = ~clk;

  logic [19:0] accumulator;
  logic [20:0] total;
  logic [5:0]  phase;

  // TABLE SUMMARY
  int sum_entries, sum_violations, sweeping_cycles;
  int seed = 7;
  int sweeps;

  function automatic int entry_sum();
    int total = 0;
    for (int k = 0; k < 52; k++) total += int'(dut.entry[k]);
    return total;
  endfunction

  function automatic int changed_entries(int first, int last);
    int count = 0;
    for (int k = first; k <= last; k++) if (dut.entry[k] != {entry_reset[k], 4'd0}) count++;
    return count;
  endfunction

  function automatic int worst_change(int first, int last, int skip);
    int worst = 0;
    for (int k = first; k <= last; k++)
      if (k != skip) begin
        int change = int'(dut.entry[k]) - 16 * int'($signed(entry_reset[k]));
        if (change > worst) worst = change;
        if (-change > worst) worst = -change;
      end
    return worst;
  endfunction

  task automatic restart(input logic [19:0] channel);
    rst_n = 1'b0;
    fraction = channel;
    accumulator = '0;
    sum_violations = 0;
    sweeping_cycles = 0;
    repeat (2) @(posedge clk);
    #100 rst_n = 1'b1;
    sum_entries = entry_sum();
  endtask

  // FIRST-STAGE ACCUMULATOR
  // The phase of the reading is the accumulator's top six bits, so a 2^-6 channel crosses 64 phases a sweep.
  task automatic next_reading();
    total       = {1'b0, accumulator} + {1'b0, fraction};
    carry       = total[20];
    accumulator = total[19:0];
    phase       = accumulator[19:14];
  endtask

  task automatic settle();
    @(posedge clk);
    #100;
    if (entry_sum() != sum_entries) sum_violations++;
    if (sweeping) sweeping_cycles++;
  endtask

  task automatic random_error();
    error_positive = $urandom(seed) % 2 == 0;
    error_negative = !error_positive;
  endtask

  initial begin
    // Zero-mean presets with a slope, which must survive learning.
    for (int k = 0; k < 52; k++) entry_reset[k] = 8'(2 * (k % 26) - 25);

    // ONE ENTRY LEARNS
    // A 2^-6 channel sweeps every zone once a sweep. Zone 5 reads high and the others at random.
    restart(20'd16384);
    $display("preset_sum = %0d", sum_entries);
    for (int n = 0; n < 64 * 200; n++) begin
      next_reading();
      zone = 6'(phase % 52);
      if (zone == 6'd5) begin
        error_positive = 1'b1;
        error_negative = 1'b0;
      end else
        random_error();
      settle();
    end
    $display("learn_sum = %0d", entry_sum());
    $display("learn_sum_violations = %0d", sum_violations);
    $display("learn_sweeping_cycles = %0d", sweeping_cycles);
    $display("learn_entry5_preset = %0d", $signed(entry_reset[5]) * 16);
    $display("learn_entry5 = %0d", dut.entry[5]);
    $display("learn_correction5 = %0d", dut.entry[5] >>> 4);
    $display("learn_others_worst = %0d", worst_change(0, 51, 5));

    // JUST BELOW AN INTEGER
    // The carry is set on every cycle but one a sweep, and the readings sweep the zones downwards.
    restart(20'd1032192);
    for (int n = 0; n < 64 * 100; n++) begin
      next_reading();
      zone = 6'(phase % 52);
      if (zone == 6'd40) begin
        error_positive = 1'b0;
        error_negative = 1'b1;
      end else
        random_error();
      settle();
    end
    $display("below_sum_violations = %0d", sum_violations);
    $display("below_entry40_change = %0d", int'(dut.entry[40]) - 16 * int'($signed(entry_reset[40])));

    // DEAD BAND
    // On a 2^-10 channel each zone is read in runs of 16 cycles. Zone 5 reads high on 11 of every 16,
    // within the dead band of one half, zone 6 on 13 and zone 7 on 3, and the others on 8.
    restart(20'd1024);
    for (int n = 0; n < 1024 * 20; n++) begin
      next_reading();
      zone = 6'(phase % 52);
      case (zone)
        6'd5:    error_positive = accumulator[13:10] < 4'd11;
        6'd6:    error_positive = accumulator[13:10] < 4'd13;
        6'd7:    error_positive = accumulator[13:10] < 4'd3;
        default: error_positive = !accumulator[10];
      endcase
      error_negative = !error_positive;
      settle();
    end
    $display("band_entry5_change = %0d", int'(dut.entry[5]) - 16 * int'($signed(entry_reset[5])));
    $display("band_entry6_change = %0d", int'(dut.entry[6]) - 16 * int'($signed(entry_reset[6])));
    $display("band_entry7_change = %0d", int'(dut.entry[7]) - 16 * int'($signed(entry_reset[7])));
    $display("band_changed = %0d", changed_entries(0, 51));

    // ZONES NEVER READ
    // The readings cross zones 0 to 47 only, as on a slow converter, and every error reads high.
    restart(20'd16384);
    for (int n = 0; n < 64 * 100; n++) begin
      next_reading();
      zone = 6'(phase % 48);
      if (zone == 6'd5) begin
        error_positive = 1'b1;
        error_negative = 1'b0;
      end else
        random_error();
      settle();
    end
    $display("unread_changed = %0d", changed_entries(48, 51));
    $display("unread_read_changed = %0d", changed_entries(0, 47));
    $display("unread_sum_violations = %0d", sum_violations);

    // ERROR OF THE LOOP ITSELF
    // The error keeps one sign for whole sweeps, so it does not follow the zone. The run stops after
    // the steps of the last sweep are made.
    restart(20'd16384);
    sweeps = 0;
    for (int n = 0; n < 64 * 100 + 60; n++) begin
      next_reading();
      sweeps        += int'(carry);
      zone           = 6'(phase % 52);
      error_positive = sweeps % 5 < 3;
      error_negative = !error_positive;
      settle();
    end
    $display("loop_error_changed = %0d", changed_entries(0, 51));
    $display("loop_error_sweeping_cycles = %0d", sweeping_cycles);

    // INTEGER CHANNEL
    // Readings sit in zones 20 and 21 with a persistent error, and no carry comes.
    restart(20'd0);
    for (int n = 0; n < 64 * 200; n++) begin
      next_reading();
      zone           = 6'(20 + $urandom(seed) % 2);
      error_positive = $urandom(seed) % 4 != 0;
      error_negative = !error_positive;
      settle();
    end
    $display("integer_changed = %0d", changed_entries(0, 51));
    $display("integer_sweeping_cycles = %0d", sweeping_cycles);

    // CLUSTERS OF ZONES
    // On N + 7/8 the accumulator takes eight phases, and the readings fall in eight clusters of three
    // zones with an error that follows the cluster.
    restart(20'd917504);
    for (int n = 0; n < 64 * 200; n++) begin
      next_reading();
      zone           = 6'(phase % 52 + $urandom(seed) % 3);
      error_positive = (phase == 6'd48) ^ ($urandom(seed) % 4 == 0);
      error_negative = !error_positive;
      settle();
    end
    $display("cluster_changed = %0d", changed_entries(0, 51));
    $display("cluster_sweeping_cycles = %0d", sweeping_cycles);

    // LOOP OPEN
    // The same sweeps as the first case learn nothing while VALID is low.
    restart(20'd16384);
    valid = 1'b0;
    for (int n = 0; n < 64 * 20; n++) begin
      next_reading();
      zone           = 6'(phase % 52);
      error_positive = zone == 6'd5;
      error_negative = !error_positive;
      settle();
    end
    valid = 1'b1;
    $display("open_changed = %0d", changed_entries(0, 51));

    // REGISTER PORT
    write      = 1'b1;
    index      = 6'd9;
    write_data = 8'hf3;
    @(posedge clk);
    #100 write = 1'b0;
    $display("readback9 = %0d", $signed(read_data));
    $finish;
  end

endmodule
