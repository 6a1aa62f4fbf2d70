// Enable sequencer of the tafbridge amplifier.
module tafbridge_seq #(
    parameter int N_HOLD  = 2,  // cycles from release to hold low
    parameter int N_READY = 9   // cycles from release to ready
) (
    input  logic clk,
    input  logic en,
    output logic en_q,
    output logic en_qb,
    output logic chop,
    output logic chop_b,
    output logic hold,
    output logic hold_b,
    output logic ready
);

  if (N_HOLD < 1 || N_READY < 1) begin : g_bad_param
    $error("tafbridge_seq: N_HOLD and N_READY must be >= 1");
  end

  localparam int NMAX = (N_HOLD > N_READY) ? N_HOLD : N_READY;
  localparam int CW = $clog2(NMAX + 1);
  localparam logic [CW-1:0] CMAX = CW'(NMAX);
  localparam logic [CW-1:0] CHOLD = CW'(N_HOLD - 1);
  localparam logic [CW-1:0] CREADY = CW'(N_READY - 1);

  logic sync1, release_q, gate_q;
  logic [CW-1:0] cnt;

  // BIAS ENABLE, NOT SYNCHRONIZED
  assign en_q  = en;
  assign en_qb = ~en;

  // SYNCHRONIZER
  always_ff @(posedge clk or negedge en)
    if (!en) begin
      sync1     <= 1'b0;
      release_q <= 1'b0;
    end else begin
      sync1     <= en;
      release_q <= sync1;
    end

  // HOLD AND READY COUNTER
  always_ff @(posedge clk or negedge en)
    if (!en) begin
      cnt   <= '0;
      hold  <= 1'b1;
      ready <= 1'b0;
    end else if (release_q) begin
      if (cnt != CMAX) cnt <= cnt + 1'b1;
      if (cnt >= CHOLD) hold <= 1'b0;
      if (cnt >= CREADY) ready <= 1'b1;
    end

  assign hold_b = ~hold;

  // CHOPPER CLOCK GATE
  // The latch is transparent while clk is low, so chop only passes whole clock pulses.
  always_latch
    if (!en) gate_q = 1'b0;
    else if (!clk) gate_q = release_q;

  assign chop   = clk & gate_q;
  assign chop_b = ~chop;

endmodule
