// hak24e_model: real-number model of the transmit source
//
// The carrier is the resonance of the tank inductance with the fixed, band and varactor
// capacitance, moved linearly by VDD. Output power and drain efficiency follow the
// finite-feed class E equations with the feed drop, the switch's on-resistance at its drive
// and the loss of the match. After EN_OSC rises, the envelope grows exponentially from the
// noise floor and limits at 1, reaching 0.9 at T90_S, and the output power follows its
// square while EN_PA is high. The defaults are the model bench's block runs at tt.

module hak24e_model #(
  // tank: differential inductance and capacitance
  parameter real L_TANK_H      = 384e-12,
  parameter real C_FIXED_F     = 102.65e-15,
  parameter real C_BAND_F      = 3.210e-15,
  // varactor capacitance at VTUNE 0, 0.3, 0.6, 0.9 and 1.2 V
  parameter real C_VAR_0_F     = 0.0,
  parameter real C_VAR_1_F     = 1.095e-15,
  parameter real C_VAR_2_F     = 3.196e-15,
  parameter real C_VAR_3_F     = 5.174e-15,
  parameter real C_VAR_4_F     = 6.197e-15,
  parameter real VTUNE_STEP_V  = 0.3,

  // supply pushing about the corner's VDD
  parameter real VDD_NOM_V     = 1.2,
  parameter real PUSH_HZ_V     = -203e6,

  // output stage
  // K_DC and K_RON are 1.365 and about 2.3 in the ideal finite-feed solution. The model
  // bench measures both in a drive run of the output stage, where the sine-driven switch
  // draws more current and loses more than an ideal switch would.
  parameter real R_LOAD_OHM    = 20.12,
  parameter real R_FEED_OHM    = 1.572,
  parameter real R_ON_OHM      = 1.696,
  parameter real NET_EFF       = 0.7458,
  parameter real K_DC          = 0.8253,
  parameter real K_RON         = 8.609,

  // start-up
  parameter real T90_S         = 0.861e-9,
  parameter real ENV_START     = 1.48e-4,
  parameter real STEP_S        = 5e-12
) (
  input  real        vtune,
  input  logic [2:0] band,
  input  real        vdd,
  input  real        vddpa,
  input  logic       en_osc,
  input  logic       en_pa,
  output real        freq_hz,
  output real        pout_w,
  output real        pout_dbm,
  output real        eff_pct,
  output real        envelope
);

  timeunit 1ps;
  timeprecision 1fs;

  localparam real PI = 3.14159265358979;
  localparam real OFF_DBM = -150.0;

  // growth constant of the envelope, from its start level and T90_S
  localparam real GROWTH = 1.0 / (ENV_START * ENV_START) - 1.0;
  localparam real TAU_S = 2.0 * T90_S / $ln(GROWTH / (1.0 / 0.81 - 1.0));

  function automatic real varactor(input real v);
    real position;
    int  index;
    real low;
    real high;
    position = v / VTUNE_STEP_V;
    if (position <= 0.0) return C_VAR_0_F;
    if (position >= 4.0) return C_VAR_4_F;
    index = $rtoi(position);
    case (index)
      0:       begin low = C_VAR_0_F; high = C_VAR_1_F; end
      1:       begin low = C_VAR_1_F; high = C_VAR_2_F; end
      2:       begin low = C_VAR_2_F; high = C_VAR_3_F; end
      default: begin low = C_VAR_3_F; high = C_VAR_4_F; end
    endcase
    return low + (high - low) * (position - index);
  endfunction

  function automatic real resonance(input real v, input logic [2:0] code, input real supply);
    real capacitance;
    capacitance = C_FIXED_F + C_BAND_F * code + varactor(v);
    return 1.0 / (2.0 * PI * $sqrt(L_TANK_H * capacitance)) + PUSH_HZ_V * (supply - VDD_NOM_V);
  endfunction

  // finite-feed class E: the drain sits at VDDPA less the feed drop of its DC current
  function automatic real drain_voltage(input real supply);
    return supply / (1.0 + R_FEED_OHM / (K_DC * R_LOAD_OHM));
  endfunction

  function automatic real supply_power(input real supply);
    return supply * drain_voltage(supply) / (K_DC * R_LOAD_OHM);
  endfunction

  function automatic real port_power(input real supply);
    real switch_eff;
    switch_eff = 1.0 / (1.0 + K_RON * R_ON_OHM / R_LOAD_OHM);
    return drain_voltage(supply) ** 2 / (K_DC * R_LOAD_OHM) * switch_eff * NET_EFF;
  endfunction

  function automatic real growth(input real seconds);
    return 1.0 / $sqrt(1.0 + GROWTH * $exp(-2.0 * seconds / TAU_S));
  endfunction

  real  enabled_at;
  logic running;

  initial begin
    enabled_at = 0.0;
    running = 1'b0;
    freq_hz = 0.0;
    pout_w = 0.0;
    pout_dbm = OFF_DBM;
    eff_pct = 0.0;
    envelope = 0.0;
  end

  // The outputs are evaluated every STEP_S rather than on input events, so the envelope
  // moves with time while no input changes.
  always begin
    if (en_osc === 1'b1) begin
      if (!running) enabled_at = $realtime * 1e-12;
      running = 1'b1;
      envelope = growth($realtime * 1e-12 - enabled_at);
      freq_hz = resonance(vtune, band, vdd);
    end else begin
      running = 1'b0;
      envelope = 0.0;
      freq_hz = 0.0;
    end

    if (running && en_pa === 1'b1 && vddpa > 0.0) begin
      pout_w = port_power(vddpa) * envelope * envelope;
      pout_dbm = 10.0 * $log10(pout_w / 1e-3);
      eff_pct = 100.0 * pout_w / supply_power(vddpa);
    end else begin
      pout_w = 0.0;
      pout_dbm = OFF_DBM;
      eff_pct = 0.0;
    end

    #(STEP_S * 1e12);
  end

endmodule
