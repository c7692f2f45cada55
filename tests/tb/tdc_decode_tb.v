`timescale 1ps/1fs

module tdc_decode_tb;

  reg         ref_clock;
  reg         fb;
  reg         en;
  reg         mode;
  wire        sign;
  wire        ovf;
  wire [4:0]  cnt;
  wire [12:0] ph;
  wire [2:0]  fl;

  reg         force_inputs;
  reg         forced_sign;
  reg         forced_ovf;
  reg  [4:0]  forced_cnt;
  reg  [12:0] forced_ph;
  reg  [2:0]  forced_fl;

  wire signed [12:0] code;
  wire [5:0]  zone;
  wire        saturated;

  integer     window;
  integer     step;

  tdc_model #(.STAGE_PS(11.0)) model (
    .\ref (ref_clock), .fb(fb), .en(en), .mode(mode),
    .sign(sign), .ovf(ovf), .cnt(cnt), .ph(ph), .fl(fl)
  );

  tdc_decode decode (
    .sign(force_inputs ? forced_sign : sign),
    .ovf(force_inputs ? forced_ovf : ovf),
    .cnt(force_inputs ? forced_cnt : cnt),
    .ph(force_inputs ? forced_ph : ph),
    .fl(force_inputs ? forced_fl : fl),
    .code(code), .zone(zone), .saturated(saturated)
  );

  // ONE CONVERSION
  // Positive windows are REF to FB, negative ones FB to REF. The result is read on the next REF edge.
  task convert(input integer window_ps);
    begin
      ref_clock = 0;
      fb = 0;
      #1000;
      if (window_ps >= 0) begin
        ref_clock = 1;
        #(window_ps) fb = 1;
      end else begin
        fb = 1;
        #(-window_ps) ref_clock = 1;
      end
      #2000;
      ref_clock = 0;
      fb = 0;
      #1000;
      $display("WINDOW %0d %0d %0d %0d %0d %0d %0d %0d %0d", window_ps, code, zone, saturated, sign, ovf, cnt, ph, fl);
    end
  endtask

  // DECODE ONLY
  task decode_only(input s, input o, input [4:0] c, input [12:0] p, input [2:0] f);
    begin
      force_inputs = 1;
      forced_sign = s;
      forced_ovf = o;
      forced_cnt = c;
      forced_ph = p;
      forced_fl = f;
      #1;
      $display("DIRECT %0d %0d %0d %0d %0d %0d %0d", c, p, f, code, zone, saturated, s);
      force_inputs = 0;
    end
  endtask

  initial begin
    ref_clock = 0;
    fb = 0;
    en = 1;
    mode = 0;
    force_inputs = 0;
    #500;

    // KNOWN WINDOWS
    convert(100);
    convert(300);
    convert(487);
    convert(1000);
    convert(1900);
    convert(-300);
    convert(-1234);
    convert(2500);

    // ACROSS A COUNTER INCREMENT
    for (step = 0; step < 40; step = step + 1) begin
      window = 266 + step;
      convert(window);
    end

    // FALLING AND RISING NODES
    decode_only(0, 0, 5'd1, 13'b1_0101_0101_0100, 3'b111);
    decode_only(0, 0, 5'd1, 13'b1_0101_0101_0100, 3'b011);
    decode_only(0, 0, 5'd1, 13'b1_0101_0101_0100, 3'b001);
    decode_only(0, 0, 5'd1, 13'b1_0101_0101_0110, 3'b001);
    decode_only(0, 0, 5'd1, 13'b1_0101_0101_0110, 3'b011);

    // GARBLED AND SATURATED
    decode_only(0, 0, 5'd0, 13'b1_0101_0111_0110, 3'b000);
    decode_only(0, 0, 5'd1, 13'b0_0101_0101_0100, 3'b001);
    decode_only(1, 1, 5'd7, 13'b1_0101_0101_0101, 3'b000);

    $finish;
  end

endmodule
