// Wrapper of rostrx_seq for ngspice d_cosim, with one input vector and one output vector.
`timescale 1ns / 1ps

// A Verilated top module does not keep its declared port order, so every
// signal goes through one vector each way. d_cosim maps the first node of
// a vector in the deck to its most significant bit.
module rostrx_seq_cosim (
  input  [4:0] controls,  // {clk, rst_n, pd, en, tx}
  output [4:0] lines      // {tx_bias, tx_on, rx_bias, rx_on, bias_on}
);

  rostrx_seq sequencer (
    .clk     (controls[4]),
    .rst_n   (controls[3]),
    .pd      (controls[2]),
    .en      (controls[1]),
    .tx      (controls[0]),
    .tx_bias (lines[4]),
    .tx_on   (lines[3]),
    .rx_bias (lines[2]),
    .rx_on   (lines[1]),
    .bias_on (lines[0])
  );

endmodule
