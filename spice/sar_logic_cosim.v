// Gate netlist of the conversion logic with one input and one output vector for ngspice's d_cosim.
`timescale 1ns / 1ps

module sar_logic_cosim (
  input  wire [4:0]  inputs,   // clk rst_n slow pd cmp_p
  output wire [30:0] outputs   // track cmp_clk dac_up[8:0] dac_dn[8:0] dout[9:0] valid
);

  // No output is delayed here. An output that changes between input events makes
  // d_cosim cut the analog step back to it, and when the shortened step is rejected
  // in turn, the SPICE time falls behind Icarus. The delays are placed in XSPICE.
  sar_logic u_logic (
    .clk(inputs[4]),
    .rst_n(inputs[3]),
    .slow(inputs[2]),
    .pd(inputs[1]),
    .cmp_p(inputs[0]),
    .track(outputs[30]),
    .cmp_clk(outputs[29]),
    .dac_up(outputs[28:20]),
    .dac_dn(outputs[19:11]),
    .dout(outputs[10:1]),
    .valid(outputs[0])
  );

endmodule
