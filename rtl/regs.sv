// Configuration registers behind a synchronous write port.
module regs (
  input  logic        clk,
  input  logic        rst_n,
  input  logic [7:0]  address,
  input  logic [15:0] write_data,
  input  logic        write,
  output logic [15:0] read_data,

  // RESET VALUES
  input  logic [7:0]  ctrl_reset,
  input  logic [5:0]  band_reset,
  input  logic [7:0]  fine_reset,
  input  logic [4:0]  n_int_reset,
  input  logic [19:0] n_frac_reset,
  input  logic [15:0] gain_reset,
  input  logic [15:0] norm_reset,
  input  logic [14:0] target_reset,

  // FIELDS
  output logic        automatic_mode,
  output logic        command_start,
  output logic        command_retune,
  output logic        close,
  output logic        gain_freeze,
  output logic        table_freeze,
  output logic        bias_en,
  output logic        dco_en,
  output logic        tdc_en,
  output logic        tdc_mode,
  output logic [5:0]  band,
  output logic [7:0]  fine_preset,
  output logic [4:0]  n_int,
  output logic [19:0] n_frac,
  output logic [15:0] gain_preset,
  output logic        gain_load,
  output logic [15:0] norm,
  output logic [14:0] target,

  // TABLE AND STATUS
  output logic        table_write,
  output logic [5:0]  table_index,
  output logic [7:0]  table_write_data,
  input  logic [7:0]  table_read_data,
  input  logic [19:0] gain_learnt,
  input  logic        acquisition,
  input  logic        sweeping,
  input  logic        lock,
  input  logic        lol,
  input  logic        cal_fail,
  input  logic [2:0]  fail_cause,
  input  logic [3:0]  state,
  input  logic [21:0] fine_step,
  input  logic [15:0] window_sum,
  input  logic [7:0]  period_misses
);

  localparam logic [7:0] CTRL         = 8'h00;
  localparam logic [7:0] BAND         = 8'h01;
  localparam logic [7:0] FINE         = 8'h02;
  localparam logic [7:0] N_INT        = 8'h03;
  localparam logic [7:0] N_FRAC_LO    = 8'h04;
  localparam logic [7:0] N_FRAC_HI    = 8'h05;
  localparam logic [7:0] TDC_GAIN     = 8'h06;
  localparam logic [7:0] NORM         = 8'h07;
  localparam logic [7:0] PHASE_TARGET = 8'h08;
  localparam logic [7:0] STATUS       = 8'h09;
  localparam logic [7:0] GAIN_LEARNT  = 8'h0a;
  localparam logic [7:0] COMMAND      = 8'h0b;
  localparam logic [7:0] FINE_STEP    = 8'h0c;
  localparam logic [7:0] GAIN_WINDOW  = 8'h0d;
  localparam logic [7:0] PERIOD_MISSES = 8'h0e;
  localparam logic [1:0] TABLE_PAGE   = 2'b01;    // 0x40 to 0x73

  logic [7:0] ctrl;
  logic       table_page;

  assign {automatic_mode, tdc_mode, tdc_en, dco_en, bias_en, table_freeze, gain_freeze, close} = ctrl;

  // WRITE PORT
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      ctrl        <= ctrl_reset;
      band        <= band_reset;
      fine_preset <= fine_reset;
      n_int       <= n_int_reset;
      n_frac      <= n_frac_reset;
      gain_preset <= gain_reset;
      norm        <= norm_reset;
      target      <= target_reset;
    end else if (write)
      case (address)
        CTRL:         ctrl         <= write_data[7:0];
        BAND:         band         <= write_data[5:0];
        FINE:         fine_preset  <= write_data[7:0];
        N_INT:        n_int        <= write_data[4:0];
        N_FRAC_LO:    n_frac[15:0] <= write_data;
        N_FRAC_HI:    n_frac[19:16] <= write_data[3:0];
        TDC_GAIN:     gain_preset  <= write_data;
        NORM:         norm         <= write_data;
        PHASE_TARGET: target       <= write_data[14:0];
        default:      ;
      endcase

  assign table_page       = address[7:6] == TABLE_PAGE;
  assign gain_load        = write && address == TDC_GAIN;
  assign command_start    = write && address == COMMAND && write_data[0];
  assign command_retune   = write && address == COMMAND && write_data[1];
  assign table_index      = address[5:0];
  assign table_write      = write && table_page;
  assign table_write_data = write_data[7:0];

  // READ PORT
  logic [15:0] n_frac_low, n_frac_high, gain_learnt_high, table_entry;

  assign n_frac_low       = n_frac[15:0];
  assign n_frac_high      = {12'd0, n_frac[19:16]};
  assign gain_learnt_high = gain_learnt[19:4];
  assign table_entry      = {{8{table_read_data[7]}}, table_read_data};

  always_comb
    case (address)
      CTRL:         read_data = {8'd0, ctrl};
      BAND:         read_data = {10'd0, band};
      FINE:         read_data = {8'd0, fine_preset};
      N_INT:        read_data = {11'd0, n_int};
      N_FRAC_LO:    read_data = n_frac_low;
      N_FRAC_HI:    read_data = n_frac_high;
      TDC_GAIN:     read_data = gain_preset;
      NORM:         read_data = norm;
      PHASE_TARGET: read_data = {1'b0, target};
      STATUS:       read_data = {4'd0, state, fail_cause, cal_fail, lol, lock, sweeping, acquisition};
      GAIN_LEARNT:  read_data = gain_learnt_high;
      FINE_STEP:    read_data = fine_step[21:6];
      GAIN_WINDOW:  read_data = window_sum;
      PERIOD_MISSES: read_data = {8'd0, period_misses};
      default:      read_data = table_page ? table_entry : 16'd0;
    endcase

endmodule
