// Reset test of hak24e_ctrl in Icarus: no output may be unknown while reset is asserted
`timescale 1ns / 1ps

module hak24e_ctrl_reset_tb;

  localparam int SETTLE_WIDTH = 8;

  logic                    clk;
  logic                    rst_n;
  logic                    request;
  logic [2:0]              band_pins;
  logic [SETTLE_WIDTH-1:0] settle_cycles;
  logic                    en_osc;
  logic                    en_pa;
  logic                    ready;
  logic [2:0]              band;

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

  wire [5:0] outputs = {en_osc, en_pa, ready, band};

  // Each output bit seen unknown at least once counts once.
  logic [5:0] unknown = '0;
  int         samples = 0;
  logic       judged = 1'b0;

  task automatic sample();
    samples++;
    for (int bit_index = 0; bit_index < 6; bit_index++)
      if (outputs[bit_index] === 1'bx || outputs[bit_index] === 1'bz) unknown[bit_index] = 1'b1;
  endtask

  // between samples, any output change while reset is held
  always @(outputs) if (judged) sample();

  initial begin
    forever begin
      #0.25;
      if (judged) sample();
    end
  end

  int unsigned state = 32'h1b873593;

  function automatic int unsigned draw(input int unsigned span);
    state ^= state << 13;
    state ^= state >> 17;
    state ^= state << 5;
    return state % span;
  endfunction

  // one random input bit: 0, 1, x or z
  function automatic logic noise();
    case (draw(4))
      0: return 1'b0;
      1: return 1'b1;
      2: return 1'bx;
      default: return 1'bz;
    endcase
  endfunction

  task automatic scramble_inputs();
    request = noise();
    for (int bit_index = 0; bit_index < 3; bit_index++) band_pins[bit_index] = noise();
    for (int bit_index = 0; bit_index < SETTLE_WIDTH; bit_index++) settle_cycles[bit_index] = noise();
  endtask

  // Asserts reset at an odd instant, then judges every output from a moment later on.
  task automatic assert_reset();
    rst_n = 1'b0;
    #0.1;
    judged = 1'b1;
  endtask

  task automatic release_reset();
    judged = 1'b0;
    rst_n = 1'b1;
  endtask

  logic clock_running = 1'b0;

  always begin
    #5.0;
    if (clock_running) clk = ~clk;
  end

  initial begin
    // power-up: everything unknown, no clock, then reset alone must clear the outputs
    clk = 1'bx;
    rst_n = 1'bx;
    request = 1'bx;
    band_pins = 3'bxxx;
    settle_cycles = 'x;
    #12.3;
    assert_reset();
    #20.0;

    // clock from unknown to running, inputs unknown, then floating
    clk = 1'b0;
    clock_running = 1'b1;
    #100.0;
    request = 1'bz;
    band_pins = 3'bzzz;
    settle_cycles = 'z;
    #100.0;

    // inputs toggling through every value on and between clock edges
    repeat (400) begin
      #(0.1 * (1 + draw(60)));
      scramble_inputs();
    end

    // reset pulses on and between clock edges, inputs still toggling
    repeat (30) begin
      release_reset();
      repeat (1 + draw(6)) begin
        #(0.1 * (1 + draw(40)));
        scramble_inputs();
      end
      assert_reset();
      repeat (1 + draw(20)) begin
        #(0.1 * (1 + draw(40)));
        scramble_inputs();
      end
    end

    // reset while transmitting: known inputs first, then unknown ones as reset asserts
    release_reset();
    request = 1'b0;
    band_pins = 3'd5;
    settle_cycles = 8'd3;
    #40.0;
    request = 1'b1;
    #103.7;
    if (!(en_osc === 1'b1 && en_pa === 1'b1 && band === 3'd5)) begin
      $display("ERROR: the sequencer did not reach transmit before the reset under test");
      $fatal(1);
    end
    request = 1'bx;
    band_pins = 3'bxz1;
    settle_cycles = 'x;
    assert_reset();
    repeat (200) begin
      #(0.1 * (1 + draw(40)));
      scramble_inputs();
    end

    // the clock stopping high, then unknown, under reset
    @(posedge clk);
    clock_running = 1'b0;
    #20.0;
    clk = 1'bx;
    #20.0;
    clk = 1'bz;
    #20.0;
    judged = 1'b0;

    if (samples < 1000) begin
      $display("ERROR: only %0d samples under reset", samples);
      $fatal(1);
    end
    $display("samples = %0d", samples);
    $display("unknown_bits = %b (en_osc en_pa ready band[2:0])", unknown);
    $display("reset_unknowns = %0d", $countones(unknown));
    $finish;
  end

endmodule
