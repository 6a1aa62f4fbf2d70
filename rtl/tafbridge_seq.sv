// Enable sequencer of the tafbridge amplifier.
module tafbridge_seq (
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

  logic clk_held, sync1, release_q, gate_q;
  (* fsm_encoding = "none" *) logic [3:0] step;  // Gray-coded cycles since release

  // CLOCK HELD WHILE DISABLED
  // EN low holds the internal clock high, so a disabled sequencer only leaks. clk_held rises only
  // on a CLK edge while EN is high, so EN rising never makes an edge of its own.
  assign clk_held = clk | ~en;

  // BIAS ENABLE, NOT SYNCHRONIZED
  assign en_q  = en;
  assign en_qb = ~en;

  // SYNCHRONIZER
  always_ff @(posedge clk_held or negedge en)
    if (!en) begin
      sync1     <= 1'b0;
      release_q <= 1'b0;
    end else begin
      sync1     <= en;
      release_q <= sync1;
    end

  // CYCLE COUNT
  // One bit changes a cycle, so hold and ready decode without glitches from the count itself,
  // and no flops of their own leak while EN is low.
  always_ff @(posedge clk_held or negedge en)
    if (!en) step <= 4'b0000;
    else if (release_q)
      case (step)
        4'b0000: step <= 4'b0001;
        4'b0001: step <= 4'b0011;
        4'b0011: step <= 4'b0010;
        4'b0010: step <= 4'b0110;
        4'b0110: step <= 4'b0111;
        4'b0111: step <= 4'b0101;
        4'b0101: step <= 4'b0100;
        4'b0100: step <= 4'b1100;
        4'b1100: step <= 4'b1101;
        4'b1101: step <= 4'b1101;
        default: step <= 4'b0000;  // a count outside the sequence starts it again
      endcase

  assign hold_b = step[3] | step[2] | step[1];  // two cycles after release
  assign hold   = ~hold_b;
  assign ready  = step[3] & step[0];             // nine cycles after release

  // CHOPPER CLOCK GATE
  // The latch is transparent while clk is low, so chop only passes whole clock pulses. The AND
  // gate takes CLK itself, not clk_held: EN falling while CLK is low raises clk_held before the
  // latch's clear has taken gate_q down, and would pass that race to chop as a runt.
  always_latch
    if (!en) gate_q = 1'b0;
    else if (!clk_held) gate_q = release_q;

  assign chop   = clk & gate_q;
  assign chop_b = ~chop;

endmodule
