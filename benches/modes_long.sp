rostrx whole circuit with the sequencer as kit cells, final gain 60 ns after each edge

* The modes bench with its window stretched from 21 ns to 61 ns, and
* meas.modes reads the final gain at 21 ns and at 60 ns from the same records.
.param tone_dbm=-55 window=61n
.include modes.inc

* SEQUENCER AS KIT CELLS
xseq clk rst_n pd en tx tx_bias tx_on rx_bias rx_on bias_on vdd_seq 0 rostrx_seq_gates
.end
