// hak24e_ctrl for ngspice's d_cosim: one input and one output vector, most significant bit first
`timescale 1ns / 1ps

module hak24e_ctrl_cosim (
  input  logic [13:0] pins_in,
  output logic [5:0]  pins_out
);

  // pins_in: clk, rst_n, request, band_pins[2:0], settle_cycles[7:0]
  // pins_out: en_osc, en_pa, ready, band[2:0]
  hak24e_ctrl #(.SETTLE_WIDTH(8)) ctrl (
    .clk           (pins_in[13]),
    .rst_n         (pins_in[12]),
    .request       (pins_in[11]),
    .band_pins     (pins_in[10:8]),
    .settle_cycles (pins_in[7:0]),
    .en_osc        (pins_out[5]),
    .en_pa         (pins_out[4]),
    .ready         (pins_out[3]),
    .band          (pins_out[2:0])
  );

endmodule
