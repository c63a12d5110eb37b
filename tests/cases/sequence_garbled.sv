module hak24e_ctrl (input logic clk
  output logic en_osc;
endmodule
