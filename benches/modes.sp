rostrx whole circuit with the sequencer as kit cells, sleep to TX then TX to RX

* The tone is -55 dBm available, more than 20 dB below the input 1 dB
* compression point of either mode at fast_cold. The final gain is read 21 ns
* after each edge, which is the 10 ns row plus the 10 ns that the gain must
* stay in band before its final value, and one more.
.param tone_dbm=-55 window=21n
.include modes.inc

* SEQUENCER AS KIT CELLS
xseq clk rst_n pd en tx tx_bias tx_on rx_bias rx_on bias_on vdd_seq 0 rostrx_seq_gates
.end
