`timescale 1ns / 1ps

module model_wake_tb;

  localparam real T_CLK = 5000.0;  // ns, 200 kHz
  localparam real T_ROW = 10.0;    // ns

  real gain, fcl_hz, vos_v, tstart_s, ten_s, vin_v, tstop_s;
  string out;
  integer file;

  logic clk = 1'b0;
  logic en = 1'bx;  // undriven until the chip's core comes up, then low
  real vin = 0.0;
  real vout;
  logic ready;

  // RECORD LEVELS
  real row_time;
  real ready_level, en_level;  // V, at the 1.2 V logic level

  always @* ready_level = (ready === 1'b1) ? 1.2 : 0.0;
  always @* en_level = (en === 1'b1) ? 1.2 : 0.0;

  tafbridge_model dut (
      .vin  (vin),
      .en   (en),
      .clk  (clk),
      .vout (vout),
      .ready(ready)
  );

  // CLOCK, RISING AT EVERY MULTIPLE OF 5 US
  initial forever begin
    clk = 1'b1;
    #(T_CLK / 2.0) clk = 1'b0;
    #(T_CLK / 2.0);
  end

  // ARGUMENTS
  initial begin
    integer missing;
    missing = 0;
    if (!$value$plusargs("gain=%f", gain)) missing = missing + 1;
    if (!$value$plusargs("fcl_hz=%f", fcl_hz)) missing = missing + 1;
    if (!$value$plusargs("vos_v=%f", vos_v)) missing = missing + 1;
    if (!$value$plusargs("tstart_s=%f", tstart_s)) missing = missing + 1;
    if (!$value$plusargs("ten_s=%f", ten_s)) missing = missing + 1;
    if (!$value$plusargs("vin_v=%f", vin_v)) missing = missing + 1;
    if (!$value$plusargs("out=%s", out)) missing = missing + 1;
    if (!$value$plusargs("tstop_s=%f", tstop_s)) tstop_s = 80.0e-6;
    if (missing > 0) begin
      $display("model_args_missing = 1");
      $finish(0);
    end

    dut.gain = gain;
    dut.f_cl = fcl_hz;
    dut.vos = vos_v;
    dut.t_start = tstart_s;
    vin = vin_v;

    file = $fopen(out, "w");
    if (file == 0) begin
      $display("model_record_unwritable = 1");
      $finish(0);
    end
    $fdisplay(file, "time vout vin ready en");

    // Rows are strobed, so each one holds the model's state after every update at that time.
    fork
      begin
        #1.0 en = 1'b0;
        #(ten_s * 1.0e9 - 1.0) en = 1'b1;
      end
      forever begin
        row_time = $realtime * 1.0e-9;
        $fstrobe(file, "%.12e %.12e %.12e %.1f %.1f", row_time, vout, vin, ready_level, en_level);
        #(T_ROW);
      end
    join_none

    #(tstop_s * 1.0e9 + T_ROW / 2.0);
    $fclose(file);
    $finish(0);
  end

endmodule
