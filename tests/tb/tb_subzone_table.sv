// Testbench of the sub-zone table: a learning entry with the mean held, and the integer-channel freeze.
`timescale 1ps/1ps
module tb_subzone_table;

  logic                clk = 1'b0;
  logic                rst_n = 1'b0;
  logic [51:0][7:0]    entry_reset;
  logic                valid = 1'b1;
  logic                learn = 1'b1;
  logic [5:0]          zone = '0;
  logic                error_positive = 1'b0;
  logic                error_negative = 1'b0;
  logic                write = 1'b0;
  logic [5:0]          index = '0;
  logic [7:0]          write_data = '0;
  logic signed [7:0]   correction;
  logic [7:0]          read_data;
  logic                sweeping;

  subzone_table dut (
    .clk            (clk),
    .rst_n          (rst_n),
    .entry_reset    (entry_reset),
    .valid          (valid),
    .zone           (zone),
    .correction     (correction),
    .learn          (learn),
    .error_positive (error_positive),
    .error_negative (error_negative),
    .sweeping       (sweeping),
    .write          (write),
    .index          (index),
    .write_data     (write_data),
    .read_data      (read_data)
  );

  always #2000 clk = ~clk;

  // TABLE SUMMARY
  int sum_entries, changed, sum_violations;

  function automatic int entry_sum();
    int total = 0;
    for (int k = 0; k < 52; k++) total += int'(dut.entry[k]);
    return total;
  endfunction

  function automatic int changed_entries();
    int count = 0;
    for (int k = 0; k < 52; k++) if (dut.entry[k] != {entry_reset[k], 4'd0}) count++;
    return count;
  endfunction

  task automatic restart();
    rst_n = 1'b0;
    repeat (2) @(posedge clk);
    #100 rst_n = 1'b1;
  endtask

  int learning_windows;
  int seed = 7;

  initial begin
    // Zero-mean presets with a slope, which must survive learning.
    for (int k = 0; k < 52; k++) entry_reset[k] = 8'(2 * (k % 26) - 25);
    restart();
    sum_entries = entry_sum();
    $display("preset_sum = %0d", sum_entries);

    // ONE ENTRY LEARNS
    // Readings sweep every zone and only zone 5 reads high.
    sum_violations = 0;
    learning_windows = 0;
    for (int n = 0; n < 64 * 200; n++) begin
      zone           = 6'(n % 52);
      error_positive = zone == 6'd5;
      error_negative = 1'b0;
      @(posedge clk);
      #100;
      if (entry_sum() != sum_entries) sum_violations++;
      if (n % 64 == 0 && sweeping) learning_windows++;
    end
    $display("learn_sum = %0d", entry_sum());
    $display("learn_sum_violations = %0d", sum_violations);
    $display("learn_windows = %0d", learning_windows);
    $display("learn_entry5_preset = %0d", $signed(entry_reset[5]) * 16);
    $display("learn_entry5 = %0d", dut.entry[5]);
    $display("learn_entry0_preset = %0d", $signed(entry_reset[0]) * 16);
    $display("learn_entry0 = %0d", dut.entry[0]);
    $display("learn_correction5 = %0d", dut.entry[5] >>> 4);

    // INTEGER CHANNEL
    // Readings sit in zones 20 and 21 with a persistent error.
    restart();
    learning_windows = 0;
    for (int n = 0; n < 64 * 200; n++) begin
      zone           = 6'(20 + $urandom(seed) % 2);
      error_positive = $urandom(seed) % 4 != 0;
      error_negative = !error_positive;
      @(posedge clk);
      #100;
      if (sweeping) learning_windows++;
    end
    $display("integer_changed = %0d", changed_entries());
    $display("integer_sweeping_cycles = %0d", learning_windows);

    // SWEEPING CHANNEL WITH THE SAME ERRORS
    restart();
    for (int n = 0; n < 64 * 200; n++) begin
      zone           = 6'($urandom(seed) % 52);
      error_positive = zone == 6'd20 || zone == 6'd21;
      error_negative = 1'b0;
      @(posedge clk);
      #100;
    end
    $display("sweep_changed = %0d", changed_entries());
    $display("sweep_sum = %0d", entry_sum());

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
