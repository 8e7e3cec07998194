rostrx whole circuit with the sequencer as kit cells, -30 dBm tone

* The modes bench at -30 dBm available. The TX output is then near its 1 dB
* compression point, so the gains and settling times are not small-signal.
.param tone_dbm=-30 window=21n
.include modes.inc

* SEQUENCER AS KIT CELLS
xseq clk rst_n pd en tx tx_bias tx_on rx_bias rx_on bias_on vdd_seq 0 rostrx_seq_gates
.end
