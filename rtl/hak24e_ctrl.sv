// hak24e_ctrl: enable sequencer and band register of the transmit source
//
// A request, synchronised to the 100 MHz reference clock, captures the band pins and raises
// EN_OSC, and after settle_cycles EN_PA follows, with ready READY_CYCLES later once the output
// stage is near full power. On release EN_PA and ready drop a cycle before EN_OSC, so the band
// outputs only change while EN_PA is low. EN_OSC then stays low for at least OFF_CYCLES after
// EN_PA fell, or after reset, so the buffer has stopped before a new band reaches the tank.

module hak24e_ctrl #(
  parameter int SETTLE_WIDTH = 8,
  parameter int OFF_CYCLES   = 3,
  parameter int READY_CYCLES = 7
) (
  input  logic                    clk,
  input  logic                    rst_n,
  input  logic                    request,
  input  logic [2:0]              band_pins,
  input  logic [SETTLE_WIDTH-1:0] settle_cycles,
  output logic                    en_osc,
  output logic                    en_pa,
  output logic                    ready,
  output logic [2:0]              band
);

  localparam int OFF_WIDTH   = $clog2(OFF_CYCLES + 2);
  localparam int READY_WIDTH = $clog2(READY_CYCLES + 2);
  localparam int COUNT_WIDTH = (SETTLE_WIDTH > READY_WIDTH) ? SETTLE_WIDTH : READY_WIDTH;
  // The off counter is loaded on the edge that drops EN_PA, so it holds one cycle less.
  localparam int OFF_AFTER_RELEASE = (OFF_CYCLES > 1) ? OFF_CYCLES - 1 : 0;

  typedef enum logic [2:0] {
    IDLE,
    SETTLE,
    RAMP,
    TRANSMIT,
    STOP
  } state_t;

  state_t                 state;
  logic [1:0]             request_sync;
  logic [COUNT_WIDTH-1:0] count;
  logic [OFF_WIDTH-1:0]   off_count;

  // request synchroniser
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) request_sync <= 2'b00;
    else        request_sync <= {request_sync[0], request};
  end

  wire requested = request_sync[1];

  // sequencer
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      state     <= IDLE;
      count     <= '0;
      off_count <= OFF_WIDTH'(OFF_CYCLES);
      en_osc    <= 1'b0;
      en_pa     <= 1'b0;
      ready     <= 1'b0;
      band      <= 3'b000;
    end else begin
      if (off_count != '0) off_count <= off_count - 1'b1;

      case (state)
        IDLE: begin
          if (requested && off_count == '0) begin
            band   <= band_pins;
            en_osc <= 1'b1;
            // a count of zero still waits one cycle
            count  <= (settle_cycles == '0) ? COUNT_WIDTH'(1) : COUNT_WIDTH'(settle_cycles);
            state  <= SETTLE;
          end
        end

        SETTLE: begin
          if (!requested) begin
            en_osc <= 1'b0;
            state  <= IDLE;
          end else if (count == COUNT_WIDTH'(1)) begin
            en_pa <= 1'b1;
            count <= COUNT_WIDTH'(READY_CYCLES);
            state <= RAMP;
          end else begin
            count <= count - 1'b1;
          end
        end

        RAMP, TRANSMIT: begin
          if (!requested) begin
            en_pa     <= 1'b0;
            ready     <= 1'b0;
            off_count <= OFF_WIDTH'(OFF_AFTER_RELEASE);
            state     <= STOP;
          end else if (state == RAMP) begin
            if (count <= COUNT_WIDTH'(1)) begin
              ready <= 1'b1;
              state <= TRANSMIT;
            end else begin
              count <= count - 1'b1;
            end
          end
        end

        STOP: begin
          en_osc <= 1'b0;
          state  <= IDLE;
        end

        default: state <= IDLE;
      endcase
    end
  end

endmodule
