// One word a converter zone, shared by the fill and the background table, which never run together:
// the fill keeps each zone's summed width and visits while it runs, and the table keeps each zone's
// error-sign sum and readings over a sweep the rest of the time.
module zone_store #(
  parameter int ZONES = 52,
  parameter int WIDTH = 24        // the fill's 20-bit width and 4-bit visits
) (
  input  logic             clk,
  input  logic             rst_n,
  input  logic [5:0]       address,
  output logic [WIDTH-1:0] read_data,
  input  logic             write,       // write_data to the addressed zone
  input  logic [WIDTH-1:0] write_data,
  input  logic             clear        // every other zone to zero in the same cycle
);

  logic [WIDTH-1:0] word [ZONES];

  assign read_data = address < 6'(ZONES) ? word[address] : '0;

  // Every zone takes the written word or zero, so that only the enables are decoded.
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n)
      for (int k = 0; k < ZONES; k++) word[k] <= '0;
    else if (write || clear)
      for (int k = 0; k < ZONES; k++)
        if (write && address == 6'(k)) word[k] <= write_data;
        else if (clear)                 word[k] <= '0;

endmodule
