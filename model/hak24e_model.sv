// hak24e_model: real-number model of the transmit source
//
// The carrier is the resonance of the tank inductance with the fixed, band and varactor
// capacitance, moved linearly by VDD. Output power and drain efficiency follow the ideal
// finite-feed class E stage with the feed's drop, the loss of the match, and a switch
// on-resistance that depends on both supplies. After EN_OSC rises, the envelope grows
// exponentially from the noise floor and limits at 1, reaching 0.9 at T90_S, and the output
// power follows its square. The output stage reaches its power T_PA_ON_S after EN_PA rises and
// loses it T_PA_OFF_S after EN_PA falls. The defaults are the model bench's block runs at tt.

module hak24e_model #(
  // tank: differential inductance and capacitance
  parameter real L_TANK_H            = 384e-12,
  parameter real C_FIXED_F           = 104.11e-15,
  parameter real C_BAND_F            = 3.185e-15,
  // varactor capacitance at VTUNE 0, 0.3, 0.6, 0.9 and 1.2 V
  parameter real C_VAR_0_F           = 0.0,
  parameter real C_VAR_1_F           = 1.060e-15,
  parameter real C_VAR_2_F           = 3.114e-15,
  parameter real C_VAR_3_F           = 5.075e-15,
  parameter real C_VAR_4_F           = 6.095e-15,
  parameter real VTUNE_STEP_V        = 0.3,

  // supply pushing about the corner's VDD
  parameter real VDD_NOM_V           = 1.2,
  parameter real PUSH_HZ_V           = -211e6,

  // output stage
  // K_POWER and K_RON are the ideal finite-feed stage's P R / V^2 and its on-resistance loss
  // factor. R_ON_OHM is the on-resistance that gives the ideal stage the switch's own loss at
  // the buffer's drive. It is found at the corner's supplies and at the ends of each supply's
  // range with the other held: VDD moves the buffer's drive, and VDDPA the current the switch
  // must carry with it.
  parameter real R_LOAD_OHM          = 20.16,
  parameter real R_FEED_OHM          = 1.572,
  parameter real NET_EFF             = 0.7105,
  parameter real K_POWER             = 1.3632,
  parameter real K_RON               = 3.1356,
  parameter real VDDPA_NOM_V         = 0.36,
  parameter real R_ON_OHM            = 6.49,
  parameter real VDD_LOW_V           = 1.08,
  parameter real R_ON_VDD_LOW_OHM    = 8.07,
  parameter real VDD_HIGH_V          = 1.32,
  parameter real R_ON_VDD_HIGH_OHM   = 5.70,
  parameter real VDDPA_LOW_V         = 0.34,
  parameter real R_ON_VDDPA_LOW_OHM  = 6.42,
  parameter real VDDPA_HIGH_V        = 0.38,
  parameter real R_ON_VDDPA_HIGH_OHM = 6.57,

  // enables
  parameter real T90_S               = 0.963e-9,
  parameter real ENV_START           = 9.55e-5,
  parameter real T_PA_ON_S           = 30.2e-9,
  parameter real T_PA_OFF_S          = 1.50e-9,
  parameter real STEP_S              = 5e-12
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

  // straight line through two points; a single point gives a constant
  function automatic real line(input real x, input real x0, input real y0, input real x1, input real y1);
    if (x1 == x0) return y0;
    return y0 + (y1 - y0) * (x - x0) / (x1 - x0);
  endfunction

  function automatic real piecewise(input real x, input real low_x, input real low_y, input real middle_x,
                                    input real middle_y, input real high_x, input real high_y);
    if (x <= middle_x) return line(x, low_x, low_y, middle_x, middle_y);
    return line(x, middle_x, middle_y, high_x, high_y);
  endfunction

  // switch on-resistance, piecewise linear in each supply through its three points
  function automatic real on_resistance(input real core, input real output_supply);
    return piecewise(core, VDD_LOW_V, R_ON_VDD_LOW_OHM, VDD_NOM_V, R_ON_OHM, VDD_HIGH_V, R_ON_VDD_HIGH_OHM)
         + piecewise(output_supply, VDDPA_LOW_V, R_ON_VDDPA_LOW_OHM, VDDPA_NOM_V, R_ON_OHM,
                     VDDPA_HIGH_V, R_ON_VDDPA_HIGH_OHM)
         - R_ON_OHM;
  endfunction

  // finite-feed class E: the drain sits at VDDPA less the feed drop of its DC current
  function automatic real drain_voltage(input real supply);
    return supply / (1.0 + K_POWER * R_FEED_OHM / R_LOAD_OHM);
  endfunction

  function automatic real supply_power(input real supply);
    return supply * K_POWER * drain_voltage(supply) / R_LOAD_OHM;
  endfunction

  function automatic real port_power(input real supply, input real core);
    real switch_eff;
    switch_eff = 1.0 / (1.0 + K_RON * on_resistance(core, supply) / R_LOAD_OHM);
    return K_POWER * drain_voltage(supply) ** 2 / R_LOAD_OHM * switch_eff * NET_EFF;
  endfunction

  function automatic real growth(input real seconds);
    return 1.0 / $sqrt(1.0 + GROWTH * $exp(-2.0 * seconds / TAU_S));
  endfunction

  real  enabled_at;
  logic running;
  real  pa_edge_at;
  logic pa_level;
  logic pa_on;

  initial begin
    enabled_at = 0.0;
    running = 1'b0;
    pa_edge_at = 0.0;
    pa_level = 1'b0;
    pa_on = 1'b0;
    freq_hz = 0.0;
    pout_w = 0.0;
    pout_dbm = OFF_DBM;
    eff_pct = 0.0;
    envelope = 0.0;
  end

  // The outputs are evaluated every STEP_S rather than on input events, so the envelope
  // and the output stage's delays move with time while no input changes.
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

    // output stage delays
    if ((en_pa === 1'b1) != pa_level) begin
      pa_level = (en_pa === 1'b1);
      pa_edge_at = $realtime * 1e-12;
    end
    if (pa_level && $realtime * 1e-12 - pa_edge_at >= T_PA_ON_S) pa_on = 1'b1;
    if (!pa_level && $realtime * 1e-12 - pa_edge_at >= T_PA_OFF_S) pa_on = 1'b0;

    if (running && pa_on && vddpa > 0.0) begin
      pout_w = port_power(vddpa, vdd) * envelope * envelope;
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
