`timescale 1ns / 1ps

module seq_tb;

  localparam real T_CLK = 5000.0;  // ns, 200 kHz
  localparam integer CHOP_EDGE = 3;  // rising CLK edges after EN
  localparam integer HOLD_EDGE = 4;
  localparam integer READY_EDGE = 11;
  localparam integer RESTART_HOLD = 2;  // rising CLK edges after the count restarts
  localparam integer RESTART_READY = 9;
  localparam integer MAX_EDGES = 64;
  localparam real GAIN = 100.0;
  localparam real VIN = 0.01;  // V
  localparam integer WINDOW = 500;  // vout samples in one CLK period

  // STIMULUS
  logic clk = 1'b0;
  logic clk_run = 1'b1;
  logic en = 1'bx;  // undriven until the chip's core comes up, then low
  real vin = VIN;

  // Stopping the clock only skips toggles, so it never cuts a pulse and the edges stay on the grid.
  always #(T_CLK / 2.0) clk = clk_run ? ~clk : 1'b0;

  // SEQUENCER AND MODEL
  logic en_q, en_qb, chop, chop_b, hold, hold_b, ready;
  real vout;
  logic model_ready;

  tafbridge_seq dut (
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

  tafbridge_model #(
      .GAIN   (GAIN),
      .F_CL   (45.0e3),
      .VOS    (0.3e-3),
      .T_START(3.0e-6)
  ) model (
      .vin  (vin),
      .en   (en),
      .clk  (clk),
      .vout (vout),
      .ready(model_ready)
  );

  // FAILURE COUNT
  integer failures = 0;
  integer unknown_outputs = 0;
  logic checking = 1'b0;

  task automatic fail(input string what);
    failures = failures + 1;
    if (failures <= 20) $display("# %0.3f ns: %s", $realtime, what);
  endtask

  // EDGES SINCE EN ROSE
  integer edges = 0;
  real edge_at[1:MAX_EDGES];

  always @(posedge clk)
    if (en === 1'b1) begin
      edges = edges + 1;
      if (edges <= MAX_EDGES) edge_at[edges] = $realtime;
    end

  // OUTPUT TRANSITIONS
  integer hold_falls = 0, ready_rises = 0;
  real hold_fell_at, ready_rose_at;

  always @(negedge hold) begin
    hold_falls = hold_falls + 1;
    hold_fell_at = $realtime;
  end

  always @(posedge ready) begin
    ready_rises = ready_rises + 1;
    ready_rose_at = $realtime;
  end

  always @(posedge hold) if (checking && en === 1'b1) fail("hold rose while EN was high");
  always @(negedge ready) if (checking && en === 1'b1) fail("READY fell while EN was high");

  // PORT STATE
  // Sampled half a nanosecond off the stimulus grid, so no sample races a CLK or EN edge.
  task automatic check_ports;
    logic hold_expected, ready_expected;
    hold_expected = !(en && edges >= HOLD_EDGE);
    ready_expected = en && edges >= READY_EDGE;
    if (hold !== hold_expected) fail($sformatf("hold %b after %0d edges", hold, edges));
    if (ready !== ready_expected) fail($sformatf("READY %b after %0d edges", ready, edges));
    if (model_ready !== ready) fail("the model's READY differs from the sequencer's");
    if (en_q !== en || en_qb !== !en) fail("en_q or en_qb does not follow EN");
    if (hold_b !== !hold) fail("hold_b is not the inverse of hold");
    if (chop_b !== !chop) fail("chop_b is not the inverse of chop");
    if (chop !== 1'b0 && chop !== 1'b1) fail("chop unknown");
    if (!en && chop !== 1'b0) fail("chop high with EN low");
    if (chop === 1'b1 && clk !== 1'b1) fail("chop high with CLK low");
    if (hold === 1'b1 && vout != 0.0) fail("model output not held");
  endtask

  initial begin
    #25.5;
    forever begin
      if (checking) check_ports();
      #50;
    end
  end

  // CHOPPER PULSES
  // EN falling cuts a pulse short on purpose, so that fall is exempt.
  real chop_changed_at = 0.0;

  always @(chop)
    if (checking) begin
      if (!(chop === 1'b0 && en === 1'b0) && $realtime - chop_changed_at < T_CLK / 2.0 - 1.0)
        fail($sformatf("chop pulse of %0.3f ns", $realtime - chop_changed_at));
      chop_changed_at = $realtime;
    end

  // CHOPPER START AND ONE PULSE A CLK PULSE
  // Each check runs 1 ps after its edge, so CLK, chop and the edge count have all settled. Every CLK
  // pulse from the 3rd rising edge on, wholly inside EN high, must carry exactly one chop pulse
  // that rises and falls with CLK; the pulses before it none.
  integer chop_rises = 0;
  integer pulse_rises = 0;
  real clk_rose_at = 0.0, chop_rose_at = 0.0, chop_fell_at = 0.0;

  always @(posedge clk) begin
    clk_rose_at = $realtime;
    pulse_rises = 0;
  end

  always @(posedge chop) begin
    real rose_at;
    rose_at = $realtime;
    #0.001;
    chop_rose_at = rose_at;
    chop_rises = chop_rises + 1;
    pulse_rises = pulse_rises + 1;
    if (checking) begin
      if (edges < CHOP_EDGE) fail($sformatf("chop rose after %0d rising CLK edges", edges));
      if (rose_at != clk_rose_at) fail("chop rose away from a rising CLK edge");
      if (pulse_rises > 1) fail("two chop pulses in one CLK pulse");
    end
  end

  always @(negedge chop) chop_fell_at = $realtime;

  always @(negedge clk) begin
    real fell_at;
    fell_at = $realtime;
    #0.001;
    if (checking && en === 1'b1 && edges >= 1 && clk_rose_at == edge_at[edges]) begin
      if (edges < CHOP_EDGE && pulse_rises != 0)
        fail($sformatf("chop pulse in CLK pulse %0d", edges));
      if (edges >= CHOP_EDGE) begin
        if (pulse_rises != 1)
          fail($sformatf("%0d chop pulses in CLK pulse %0d", pulse_rises, edges));
        else if (chop_fell_at != fell_at || chop_fell_at - chop_rose_at != T_CLK / 2.0)
          fail($sformatf("chop pulse of %0.3f ns in CLK pulse %0d", chop_fell_at - chop_rose_at, edges));
      end
    end
  end

  // MODEL OUTPUT OVER THE LAST PERIOD
  real vout_samples[0:WINDOW-1];
  integer vout_next = 0;
  logic model_checked = 1'b0;

  initial begin
    #5.5;
    forever begin
      vout_samples[vout_next] = vout;
      vout_next = (vout_next + 1) % WINDOW;
      #10;
    end
  end

  always @(posedge model_ready)
    if (checking) begin
      real average;
      average = 0.0;
      for (int i = 0; i < WINDOW; i++) average = average + vout_samples[i] / WINDOW;
      if (average < 0.99 * GAIN * VIN || average > 1.01 * GAIN * VIN)
        fail($sformatf("model output %0.6f V at READY, expected %0.6f V", average, GAIN * VIN));
      model_checked = 1'b1;
    end

  // MEASUREMENT
  task automatic raise_en;
    edges = 0;
    hold_falls = 0;
    ready_rises = 0;
    chop_rises = 0;
    model_checked = 1'b0;
    en = 1'b1;
  endtask

  // EN rises now, stays high for high_edges rising edges and falls fall_after ns past the last.
  task automatic run_enable(input integer high_edges, input real fall_after);
    raise_en();
    wait (edges == high_edges);
    #(fall_after);
    en = 1'b0;
    #2;
    check_fall();
    check_counts(high_edges);
  endtask

  task automatic check_fall;
    if (hold !== 1'b1 || hold_b !== 1'b0) fail("hold not high 2 ns after EN fell");
    if (ready !== 1'b0 || model_ready !== 1'b0) fail("READY not low 2 ns after EN fell");
    if (chop !== 1'b0) fail("chop not low 2 ns after EN fell");
    if (vout != 0.0) fail("model output not zero 2 ns after EN fell");
  endtask

  task automatic check_counts(input integer high_edges);
    integer chops_expected;
    chops_expected = (high_edges >= CHOP_EDGE) ? high_edges - CHOP_EDGE + 1 : 0;
    if (chop_rises != chops_expected)
      fail($sformatf("%0d chop pulses in %0d CLK edges, expected %0d", chop_rises, high_edges, chops_expected));
    if (high_edges >= HOLD_EDGE) begin
      if (hold_falls != 1) fail($sformatf("hold fell %0d times", hold_falls));
      else if (hold_fell_at != edge_at[HOLD_EDGE]) fail("hold fell away from the 4th edge");
    end else if (hold_falls != 0) fail("hold fell before the 4th edge");
    if (high_edges >= READY_EDGE) begin
      if (ready_rises != 1) fail($sformatf("READY rose %0d times", ready_rises));
      else if (ready_rose_at != edge_at[READY_EDGE]) fail("READY rose away from the 11th edge");
      if (!model_checked) fail("the model check did not run");
    end else if (ready_rises != 0) fail("READY rose before the 11th edge");
  endtask

  task automatic glitch(input real width);
    raise_en();
    #(width);
    en = 1'b0;
    #2;
    check_fall();
    check_counts(0);
  endtask

  // COUNT OUTSIDE THE GRAY SEQUENCE
  // Forced between edges once READY is high. The next rising edge must start the count again, so
  // hold closes at once and the sequence repeats on the usual edge counts. The port checks pause,
  // because the edges since EN no longer tell the state.
  logic [3:0] forced_count;
  logic [3:0] illegal[6] = '{4'b1000, 4'b1001, 4'b1010, 4'b1011, 4'b1110, 4'b1111};

  task automatic illegal_count(input logic [3:0] value);
    integer restart;
    checking = 1'b0;
    raise_en();
    wait (edges == READY_EDGE + 1);
    @(negedge clk);
    #100;
    forced_count = value;
    force dut.step = forced_count;
    #1 release dut.step;
    @(posedge clk);
    #1;
    restart = edges;
    hold_falls = 0;
    ready_rises = 0;
    if (dut.step !== 4'b0000) fail($sformatf("count %b went to %b, not to the start", value, dut.step));
    if (hold !== 1'b1 || ready !== 1'b0) fail($sformatf("hold or READY did not restart after count %b", value));
    wait (edges == restart + RESTART_READY + 1);
    #1000;
    if (hold_falls != 1 || hold_fell_at != edge_at[restart+RESTART_HOLD])
      fail($sformatf("hold did not fall once, 2 edges after count %b restarted", value));
    if (ready_rises != 1 || ready_rose_at != edge_at[restart+RESTART_READY])
      fail($sformatf("READY did not rise once, 9 edges after count %b restarted", value));
    en = 1'b0;
    #2;
    check_fall();
    #(2.0 * T_CLK);
    checking = 1'b1;
  endtask

  // SEQUENCE
  initial begin
    real phase;
    logic [6:0] outputs;

    // reset test
    #1.0 en = 1'b0;
    #(3.0 * T_CLK + 1000.0);
    outputs = {en_q, en_qb, chop, chop_b, hold, hold_b, ready};
    for (int i = 0; i < $bits(outputs); i++) if ($isunknown(outputs[i])) unknown_outputs++;
    checking = 1'b1;

    // EN phases across one period
    for (int k = 0; k < 20; k++) begin
      phase = (k == 0) ? 3.0 : (k == 19) ? T_CLK - 3.0 : k * 250.0;
      @(posedge clk);
      #(phase);
      run_enable(14, 137.0 + 241.0 * k);
      #(2.0 * T_CLK);
    end

    // back to back
    @(posedge clk);
    #1000;
    run_enable(13, 1000.0);
    #300;
    run_enable(12, 4000.0);
    #2000;
    run_enable(7, 1500.0);
    #500;
    run_enable(14, 3000.0);
    #(2.0 * T_CLK);

    // glitches, each followed by a proper EN
    @(posedge clk);
    #1000;
    glitch(10.0);
    #(T_CLK);
    glitch(4000.0);
    #300;
    run_enable(12, 700.0);
    #(T_CLK);
    @(posedge clk);
    #4000;
    glitch(2000.0);
    #300;
    run_enable(12, 700.0);
    #(T_CLK);
    @(posedge clk);
    #4990;
    glitch(20.0);
    #20;
    run_enable(12, 700.0);
    #(2.0 * T_CLK);

    // CLK held low with EN high
    @(negedge clk);
    #100;
    clk_run = 1'b0;
    #(T_CLK);
    raise_en();
    #(20.0 * T_CLK);
    if (hold !== 1'b1 || ready !== 1'b0 || chop !== 1'b0) fail("outputs moved with CLK held low");
    if (hold_falls != 0 || ready_rises != 0) fail("hold or READY moved with CLK held low");
    clk_run = 1'b1;
    wait (edges == 13);
    #1200;
    en = 1'b0;
    #2;
    check_fall();
    check_counts(13);
    #(2.0 * T_CLK);

    // every count outside the sequence
    @(posedge clk);
    #700;
    foreach (illegal[i]) illegal_count(illegal[i]);

    $display("failures = %0d", failures);
    $display("unknown_outputs = %0d", unknown_outputs);
    $finish(0);
  end

  // The sequence ends near 2.9 ms. A run that stalls stops here and counts as a failure.
  initial begin
    #10.0e6;
    fail("bench timed out");
    $display("failures = %0d", failures);
    $display("unknown_outputs = %0d", unknown_outputs);
    $finish(0);
  end

endmodule
