// hak24e_ctrl: enable sequencer and band register of the transmit source
//
// A transmit request, asynchronous to the 100 MHz reference clock, is synchronised by two
// flip-flops. On its rising edge the band pins are captured and EN_OSC is raised, then the
// sequencer waits settle_cycles clock cycles for the oscillator to settle before it raises
// EN_PA and ready. When the request falls, EN_PA and ready drop first and EN_OSC follows one
// cycle later, so the band outputs only ever change while EN_PA is low.

module hak24e_ctrl #(
  parameter int SETTLE_WIDTH = 8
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

  typedef enum logic [1:0] {
    IDLE,
    SETTLE,
    TRANSMIT,
    STOP
  } state_t;

  state_t                  state;
  logic [1:0]              request_sync;
  logic [SETTLE_WIDTH-1:0] count;

  // request synchroniser
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) request_sync <= 2'b00;
    else        request_sync <= {request_sync[0], request};
  end

  wire requested = request_sync[1];

  // sequencer
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      state  <= IDLE;
      count  <= '0;
      en_osc <= 1'b0;
      en_pa  <= 1'b0;
      ready  <= 1'b0;
      band   <= 3'b000;
    end else begin
      case (state)
        IDLE: begin
          if (requested) begin
            band   <= band_pins;
            en_osc <= 1'b1;
            // a count of zero still waits one cycle
            count  <= (settle_cycles == '0) ? SETTLE_WIDTH'(1) : settle_cycles;
            state  <= SETTLE;
          end
        end

        SETTLE: begin
          if (!requested) begin
            en_osc <= 1'b0;
            state  <= IDLE;
          end else if (count == SETTLE_WIDTH'(1)) begin
            en_pa <= 1'b1;
            ready <= 1'b1;
            state <= TRANSMIT;
          end else begin
            count <= count - SETTLE_WIDTH'(1);
          end
        end

        TRANSMIT: begin
          if (!requested) begin
            en_pa <= 1'b0;
            ready <= 1'b0;
            state <= STOP;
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
