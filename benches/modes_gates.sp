rostrx whole circuit with the sequencer as kit cells, from power-down, sleep to TX then TX to RX

.param tone_dbm=-55 window=21n
.include modes.inc

* SEQUENCER AS KIT CELLS
* The modes bench with the sequencer's Yosys netlist of kit cells in place of
* the RTL in d_cosim, so that its clock-to-output is simulated at the corner.
xseq clk rst_n pd en tx tx_bias tx_on rx_bias rx_on bias_on vdd_seq 0 rostrx_seq_gates
.end
