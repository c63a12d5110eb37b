// Self-checking testbench of hak24e_ctrl driving the real-number model of the transmit source
`timescale 1ns / 1ps

module hak24e_ctrl_tb;

  localparam int SETTLE_WIDTH = 8;
  localparam real PERIOD = 10.0;
  localparam int MESSAGES = 40;

  logic                    clk = 1'b0;
  logic                    rst_n = 1'b0;
  logic                    request = 1'b0;
  logic [2:0]              band_pins = 3'd0;
  logic [SETTLE_WIDTH-1:0] settle_cycles = 8'd4;
  logic                    en_osc;
  logic                    en_pa;
  logic                    ready;
  logic [2:0]              band;

  real vtune = 0.7;
  real vdd = 1.2;
  real vddpa = 0.36;
  real freq_hz;
  real pout_w;
  real pout_dbm;
  real eff_pct;
  real envelope;

  hak24e_ctrl #(.SETTLE_WIDTH(SETTLE_WIDTH)) dut (
    .clk          (clk),
    .rst_n        (rst_n),
    .request      (request),
    .band_pins    (band_pins),
    .settle_cycles(settle_cycles),
    .en_osc       (en_osc),
    .en_pa        (en_pa),
    .ready        (ready),
    .band         (band)
  );

  hak24e_model source (
    .vtune   (vtune),
    .band    (band),
    .vdd     (vdd),
    .vddpa   (vddpa),
    .en_osc  (en_osc),
    .en_pa   (en_pa),
    .freq_hz (freq_hz),
    .pout_w  (pout_w),
    .pout_dbm(pout_dbm),
    .eff_pct (eff_pct),
    .envelope(envelope)
  );

  always #(PERIOD / 2) clk = ~clk;

  // failure count
  int failures = 0;
  int checks = 0;

  task automatic fail(input string what);
    failures++;
    if (failures <= MESSAGES) $display("FAIL %0.3f ns: %s", $realtime, what);
  endtask

  task automatic check(input logic good, input string what);
    checks++;
    if (good !== 1'b1) fail(what);
  endtask

  // Stimulus and monitor share a 32-bit xorshift so that both simulators see the same sequence.
  int unsigned state = 32'h2545f491;

  function automatic int unsigned draw(input int unsigned span);
    state ^= state << 13;
    state ^= state >> 17;
    state ^= state << 5;
    return state % span;
  endfunction

  // monitor history, sampled at each rising edge and checked at the falling edge
  logic       request_at[0:2];
  logic [2:0] pins_at;
  int         settle_at;
  logic       en_osc_was, en_pa_was, en_pa_before;
  logic [2:0] band_was;
  int         known;
  int         settle_target;
  int         settle_count;
  int         pa_cycles;

  // The product's own off time and ready count are the ones checked.
  int off_cycles;
  int ready_cycles;

  // events counted for the scenario checks
  int osc_rises = 0;
  int pa_rises = 0;
  int ready_rises = 0;
  int aborts = 0;
  int stops = 0;
  int ramp_stops = 0;
  int off_waits = 0;
  int reset_waits = 0;
  int envelope_checks = 0;

  // EN_PA's last fall or the end of the last reset, whichever came later
  realtime off_since = 0.0;
  realtime pa_since = 0.0;
  realtime off_shortest = 1.0e9;
  realtime ready_shortest = 1.0e9;
  logic    off_after_reset = 1'b1;
  logic    waiting = 1'b0;

  always @(negedge en_pa) begin
    off_since = $realtime;
    off_after_reset = 1'b0;
  end

  always @(posedge rst_n) begin
    off_since = $realtime;
    off_after_reset = 1'b1;
  end

  always @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      request_at[0] <= 1'b0;
      request_at[1] <= 1'b0;
      request_at[2] <= 1'b0;
    end else begin
      request_at[0] <= request;
      request_at[1] <= request_at[0];
      request_at[2] <= request_at[1];
      pins_at       <= band_pins;
      settle_at     <= (settle_cycles == 0) ? 1 : int'(settle_cycles);
    end
  end

  // Outputs are judged mid-cycle, where every register has settled. requested is the request
  // as the sequencer sees it after the two-stage synchroniser, sampled two edges earlier.
  always @(negedge clk) begin
    logic requested;
    logic off_over;
    requested = request_at[2];
    // the off time must have run by the rising edge half a period ago
    off_over = ($realtime - PERIOD / 2) >= off_since + off_cycles * PERIOD - 0.1;
    if (!rst_n) begin
      known        = 0;
      en_osc_was   = 1'b0;
      en_pa_was    = 1'b0;
      en_pa_before = 1'b0;
      band_was     = 3'd0;
      settle_count = 0;
      pa_cycles    = 0;
      waiting      = 1'b0;
    end else begin
      known++;
      check(!(ready && !en_pa), "ready high while EN_PA is low");
      check(!(en_pa && !en_osc), "EN_PA high while EN_OSC is low");
      // Icarus 13 gives !$isunknown of a concatenation as 0 even when every bit is known, so we reduce.
      check((^{en_osc, en_pa, ready, band}) !== 1'bx, "unknown output");

      // idle: EN_OSC follows the synchronised request once the off time has run
      if (!en_osc_was) begin
        check(en_osc === (requested && off_over),
              $sformatf("EN_OSC %b in idle while the synchronised request is %b and the off time %s",
                        en_osc, requested, off_over ? "has run" : "runs"));
        check(!en_pa, "EN_PA rose straight from idle");
        if (requested && !off_over) waiting = 1'b1;
        if (en_osc) begin
          osc_rises++;
          if (waiting && off_after_reset) reset_waits++;
          else if (waiting) off_waits++;
          waiting       = 1'b0;
          settle_target = settle_at;
          settle_count  = 0;
          check(band === pins_at, $sformatf("band %0d captured, pins were %0d", band, pins_at));
        end
      end

      // settling: EN_PA exactly settle_cycles after EN_OSC, or back to idle on a dropped request
      else if (!en_pa_was && !en_pa_before) begin
        settle_count++;
        if (!requested) begin
          check(!en_osc && !en_pa, "request dropped while settling, but the sequencer went on");
          aborts++;
        end else if (settle_count < settle_target) begin
          check(en_osc && !en_pa, $sformatf("EN_PA %b, EN_OSC %b at %0d of %0d settle cycles", en_pa, en_osc, settle_count, settle_target));
        end else begin
          check(en_osc && en_pa, $sformatf("EN_PA still low after %0d settle cycles", settle_count));
        end
        if (en_pa) begin
          pa_rises++;
          pa_cycles = 0;
          check(!ready, "ready rose with EN_PA");
        end
      end

      // output stage on: ready a fixed count after EN_PA, and both drop on release while EN_OSC stays up
      else if (en_pa_was) begin
        pa_cycles++;
        if (!requested) begin
          check(!en_pa && !ready && en_osc, $sformatf("on release EN_PA %b, ready %b and EN_OSC %b, expected 0, 0 and 1", en_pa, ready, en_osc));
          stops++;
          if (pa_cycles <= ready_cycles) ramp_stops++;
        end else begin
          check(en_pa && en_osc, "EN_PA or EN_OSC dropped while the request is held");
          check(ready === (pa_cycles >= ready_cycles),
                $sformatf("ready %b %0d cycles after EN_PA, expected high from %0d", ready, pa_cycles, ready_cycles));
        end
      end

      // stopping: EN_OSC follows one cycle after EN_PA
      else begin
        check(!en_osc && !en_pa, "EN_OSC still high one cycle after EN_PA dropped");
      end

      // band register
      if (en_osc_was || !en_osc) check(band === band_was, $sformatf("band moved from %0d to %0d outside the capture", band_was, band));

      // model: the output stage follows EN_PA after its own on and off delays, so power is
      // judged once EN_PA has been low for a cycle and once ready is high
      if (!en_pa && !en_pa_was) check(pout_w == 0.0 && pout_dbm <= -150.0, $sformatf("output power %g W while EN_PA is low", pout_w));
      if (ready) check(pout_w > 0.0, "no output power while ready is high");

      en_pa_before = en_pa_was;
      en_pa_was    = en_pa;
      en_osc_was   = en_osc;
      band_was     = band;
    end
  end

  // A band change is judged at the very instant it happens, so a glitch between samples counts.
  always @(band) begin
    if (rst_n === 1'b1) check(en_pa === 1'b0, $sformatf("band changed to %0d while EN_PA is high", band));
  end

  // The settle count must cover the oscillator start-up.
  always @(posedge en_pa) begin
    envelope_checks++;
    pa_since = $realtime;
    check(envelope >= 0.9, $sformatf("envelope %0.3f when EN_PA rose", envelope));
  end

  // The off time and the ready count, in time rather than in cycles
  always @(posedge en_osc) begin
    if (rst_n === 1'b1) begin
      off_shortest = ($realtime - off_since < off_shortest) ? $realtime - off_since : off_shortest;
      check($realtime - off_since >= off_cycles * PERIOD - 0.01,
            $sformatf("EN_OSC rose %0.2f ns after EN_PA fell or reset ended, the off time is %0d cycles",
                      $realtime - off_since, off_cycles));
    end
  end

  always @(posedge ready) begin
    if (rst_n === 1'b1) begin
      ready_rises++;
      ready_shortest = ($realtime - pa_since < ready_shortest) ? $realtime - pa_since : ready_shortest;
      check($realtime - pa_since > ready_cycles * PERIOD - 0.01 && $realtime - pa_since < ready_cycles * PERIOD + 0.01,
            $sformatf("ready rose %0.2f ns after EN_PA, expected %0d cycles", $realtime - pa_since, ready_cycles));
    end
  end

  // stimulus helpers
  task automatic cycles(input int count);
    repeat (count) @(posedge clk);
  endtask

  // Moves an asynchronous input at least 0.5 ns away from a rising clock edge, so that every
  // simulator samples it alike. A real synchroniser may take one cycle more there.
  task automatic clear_of_edge();
    real phase;
    phase = $realtime - PERIOD * $floor(($realtime - PERIOD / 2) / PERIOD) - PERIOD / 2;
    if (phase < 0.5 || phase > PERIOD - 0.5) #1.0;
  endtask

  task automatic set_request(input logic value);
    clear_of_edge();
    request = value;
  endtask

  task automatic wait_ns(input real delay);
    #(delay);
  endtask

  // the events of one scenario, against what it must give
  int osc_mark, pa_mark, ready_mark, abort_mark, stop_mark;

  task automatic begin_scenario();
    osc_mark   = osc_rises;
    pa_mark    = pa_rises;
    ready_mark = ready_rises;
    abort_mark = aborts;
    stop_mark  = stops;
  endtask

  task automatic end_scenario(input string name, input int osc, input int pa, input int ready_count,
                              input int abort, input int stop);
    check(osc_rises - osc_mark == osc && pa_rises - pa_mark == pa && ready_rises - ready_mark == ready_count &&
          aborts - abort_mark == abort && stops - stop_mark == stop,
          $sformatf("%s: %0d EN_OSC rises, %0d EN_PA rises, %0d ready rises, %0d aborts, %0d stops; expected %0d, %0d, %0d, %0d, %0d",
                    name, osc_rises - osc_mark, pa_rises - pa_mark, ready_rises - ready_mark, aborts - abort_mark,
                    stops - stop_mark, osc, pa, ready_count, abort, stop));
  endtask

  // one whole transmission, the request held for hold_ns
  task automatic transmit(input int code, input int settle, input real hold_ns);
    band_pins     = 3'(code);
    settle_cycles = SETTLE_WIDTH'(settle);
    wait_ns(13.7);
    set_request(1'b1);
    wait_ns(hold_ns);
    set_request(1'b0);
    wait_ns(8 * PERIOD);
  endtask

  initial begin
    off_cycles   = dut.OFF_CYCLES;
    ready_cycles = dut.READY_CYCLES;

    // reset
    wait_ns(23.3);
    check(en_osc === 1'b0 && en_pa === 1'b0 && ready === 1'b0 && band === 3'd0, "outputs not cleared in reset");
    rst_n = 1'b1;
    cycles(4);

    // settle counts at the edges of their range
    begin_scenario();
    transmit(3, 20, 400.0);
    transmit(5, 1, 200.0);
    transmit(0, 0, 200.0);
    transmit(7, 2, 200.0);
    transmit(2, 255, 2800.0);
    end_scenario("settle counts", 5, 5, 5, 0, 5);

    // A short request that falls between two clock edges is never seen.
    begin_scenario();
    band_pins = 3'd6;
    settle_cycles = 8'd5;
    @(posedge clk);
    wait_ns(2.0);
    request = 1'b1;
    wait_ns(6.0);
    request = 1'b0;
    cycles(10);
    end_scenario("pulse between edges", 0, 0, 0, 0, 0);

    // A short request across one edge gives a single cycle of EN_OSC.
    begin_scenario();
    @(posedge clk);
    wait_ns(8.0);
    request = 1'b1;
    wait_ns(4.0);
    request = 1'b0;
    cycles(10);
    end_scenario("pulse across an edge", 1, 0, 0, 1, 0);

    // request dropped during the settle count
    begin_scenario();
    band_pins = 3'd1;
    settle_cycles = 8'd30;
    wait_ns(3.1);
    set_request(1'b1);
    wait_ns(12 * PERIOD + 4.4);
    set_request(1'b0);
    cycles(10);
    band_pins = 3'd4;
    settle_cycles = 8'd3;
    wait_ns(2.2);
    set_request(1'b1);
    wait_ns(2 * PERIOD + 1.9);
    set_request(1'b0);
    cycles(10);
    end_scenario("dropped while settling", 2, 0, 0, 2, 0);

    // back to back: the request falls for one sampled edge only, and again once EN_OSC is down
    begin_scenario();
    band_pins = 3'd2;
    settle_cycles = 8'd6;
    wait_ns(1.3);
    set_request(1'b1);
    cycles(20);
    wait_ns(7.0);
    request = 1'b0;
    wait_ns(6.0);
    request = 1'b1;
    cycles(20);
    wait_ns(3.0);
    request = 1'b0;
    @(negedge en_osc);
    wait_ns(1.0);
    request = 1'b1;
    cycles(20);
    set_request(1'b0);
    cycles(10);
    end_scenario("back to back", 3, 3, 3, 0, 3);

    // A low pulse between two edges never reaches the sequencer.
    begin_scenario();
    settle_cycles = 8'd2;
    set_request(1'b1);
    cycles(10);
    wait_ns(2.0);
    request = 1'b0;
    wait_ns(5.0);
    request = 1'b1;
    cycles(10);
    set_request(1'b0);
    cycles(10);
    end_scenario("low pulse between edges", 1, 1, 1, 0, 1);

    // band pins moving while settling and while transmitting
    begin_scenario();
    band_pins = 3'd5;
    settle_cycles = 8'd12;
    wait_ns(4.6);
    set_request(1'b1);
    for (int step = 0; step < 40; step++) begin
      wait_ns(3.3 + draw(1400) / 100.0);
      band_pins = 3'(draw(8));
    end
    set_request(1'b0);
    cycles(10);
    end_scenario("band pins moving", 1, 1, 1, 0, 1);

    // reset in the middle of a transmission, ended at two phases of the clock; the request is
    // still held, so EN_OSC comes back once the off time from the end of the reset has run
    begin_scenario();
    band_pins = 3'd3;
    settle_cycles = 8'd4;
    for (int pass = 0; pass < 2; pass++) begin
      set_request(1'b1);
      cycles(20);
      wait_ns(2.7 + 3.9 * pass);
      rst_n = 1'b0;
      wait_ns(0.5);
      check(en_osc === 1'b0 && en_pa === 1'b0 && ready === 1'b0 && band === 3'd0, "outputs not cleared by reset while transmitting");
      wait_ns(31.0);
      rst_n = 1'b1;
      cycles(20);
      set_request(1'b0);
      cycles(10);
    end
    end_scenario("reset while transmitting", 4, 4, 4, 0, 2);

    // A request back one cycle after its release waits out the off time, then takes the new band.
    begin_scenario();
    band_pins = 3'd6;
    settle_cycles = 8'd3;
    set_request(1'b1);
    cycles(12 + ready_cycles);
    set_request(1'b0);
    @(negedge en_pa);
    band_pins = 3'd1;
    wait_ns(PERIOD + 2.4);
    set_request(1'b1);
    cycles(off_cycles + 8 + ready_cycles);
    set_request(1'b0);
    cycles(off_cycles + 6);
    end_scenario("new band after release", 2, 2, 2, 0, 2);

    // A request released between EN_PA and ready never raises ready.
    begin_scenario();
    settle_cycles = 8'd2;
    set_request(1'b1);
    @(posedge en_pa);
    cycles(ready_cycles / 2);
    wait_ns(3.2);
    set_request(1'b0);
    cycles(off_cycles + 6);
    end_scenario("release before ready", 1, 1, 0, 0, 1);

    // random requests, gaps, counts and pins
    for (int round = 0; round < 120; round++) begin
      if (draw(2) == 0) settle_cycles = SETTLE_WIDTH'(draw(12));
      else              settle_cycles = SETTLE_WIDTH'(draw(40));
      band_pins = 3'(draw(8));
      wait_ns(0.3 + draw(15000) / 100.0);
      set_request(1'b1);
      for (int step = draw(3); step > 0; step--) begin
        wait_ns(0.5 + draw(10000) / 100.0);
        band_pins = 3'(draw(8));
      end
      wait_ns(0.3 + draw(30000) / 100.0);
      set_request(1'b0);
    end
    cycles(10);

    // Every branch of the monitor must have been reached, or the bench proves nothing.
    check(osc_rises > 100 && pa_rises > 60 && ready_rises > 40 && aborts > 20 && stops > 60 && ramp_stops > 5 &&
          off_waits > 10 && reset_waits > 1 && envelope_checks == pa_rises,
          $sformatf("too little exercised: %0d EN_OSC rises, %0d EN_PA rises, %0d ready rises, %0d aborts, %0d stops, %0d before ready, %0d off waits, %0d after reset, %0d envelope checks",
                    osc_rises, pa_rises, ready_rises, aborts, stops, ramp_stops, off_waits, reset_waits, envelope_checks));

    $display("checks = %0d", checks);
    $display("transmissions = %0d", pa_rises);
    $display("off_waits = %0d", off_waits);
    $display("reset_waits = %0d", reset_waits);
    $display("off_shortest_ns = %0.2f", off_shortest);
    $display("ready_shortest_ns = %0.2f", ready_shortest);
    $display("failures = %0d", failures);
    $finish;
  end

  // watchdog: the stimulus is timed, so a hang is a bench fault and prints no count
  initial begin
    #(200_000.0);
    $display("ERROR: testbench ran over 200 us of simulated time");
    $fatal(1);
  end

endmodule
