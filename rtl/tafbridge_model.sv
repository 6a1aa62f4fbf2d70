// Real-number model of the tafbridge amplifier around its sequencer RTL.
`timescale 1ns / 1ps

module tafbridge_model #(
    parameter real GAIN    = 100.0,   // closed-loop gain
    parameter real F_CL    = 45.0e3,  // closed-loop bandwidth, Hz
    parameter real VOS     = 0.0,     // raw input offset, V
    parameter real T_START = 3.0e-6,  // EN to working bias, s
    parameter real T_STEP  = 10.0e-9  // s
) (
    input  real  vin,
    input  logic en,
    input  logic clk,
    output real  vout,
    output logic ready
);

  localparam real PI = 3.141592653589793;

  // Run-time copies of the parameters. The wake record's bench overwrites them at time zero from
  // its plusargs, so one compiled bench serves every run.
  real gain = GAIN;
  real f_cl = F_CL;
  real vos = VOS;
  real t_start = T_START;

  logic en_q, en_qb, chop, chop_b, hold, hold_b;

  tafbridge_seq seq (
      .clk   (clk),
      .en    (en),
      .en_q  (en_q),
      .en_qb (en_qb),
      .chop  (chop),
      .chop_b(chop_b),
      .hold  (hold),
      .hold_b(hold_b),
      .ready (ready)
  );

  // BIAS START
  // Each EN rise schedules its own start, and a later rise outdates it, so a short EN pulse never
  // starts the bias of the next one early.
  integer rises = 0;
  integer started = 0;
  logic bias_on;

  always @(posedge en) begin
    rises = rises + 1;
    started <= #(t_start * 1.0e9) rises;
  end

  assign bias_on = en && (started == rises);

  // CLOSED LOOP
  // dvout/dt = 2 pi f_cl (gain (vin + vos s) - vout), with s = +1 or -1 from chop. The offset
  // reaches the output as a square of gain*vos that the loop filters into a triangle of
  // 2 gain vos tanh(pi f_cl / (2 f_ch)) peak to peak, which a whole-period average removes.
  real t_last = 0.0;
  real target = 0.0;
  logic held = 1'b1;

  task automatic advance;
    real now, tau, chopper;
    now = $realtime * 1.0e-9;
    tau = 1.0 / (2.0 * PI * f_cl);
    if (held) vout = 0.0;
    else vout = vout + (target - vout) * (1.0 - $exp(-(now - t_last) / tau));
    t_last = now;

    // state for the next interval
    chopper = (chop === 1'b1) ? 1.0 : -1.0;
    target = gain * (vin + vos * chopper);
    held = (hold !== 1'b0) || !bias_on;
    if (held) vout = 0.0;
  endtask

  // The state is also advanced on every input event, so an edge between steps is taken exactly.
  always @(hold or chop or bias_on or vin) advance();

  initial forever #(T_STEP * 1.0e9) advance();

endmodule
