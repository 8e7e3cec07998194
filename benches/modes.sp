rostrx whole circuit from power-down, sleep to TX then TX to RX

* The tone is -55 dBm available, more than 20 dB below the input 1 dB
* compression point of either mode at fast_cold. The final gain is read 21 ns
* after each edge, which is the 10 ns row plus the 10 ns that the gain must
* stay in band before its final value, and one more.
.param tone_dbm=-55 window=21n
.include modes.inc

* SEQUENCER IN D_COSIM
* The RTL in d_cosim, because the kit-cell netlist of the sequencer with its
* wake count took three times the CPU of the whole analog chain (1023 against
* 345 CPU-s at tt for one run, Design notes, Modes run time with the wake
* count). The gate netlist runs beside this bench in make gatemodes, and with
* the analog chain in the sleep, power, power-down, vcc-loss and power-up
* benches. The delay plus half of each output ramp is the slow Liberty
* clock-to-output of sg13g2_dfrbp_1 (sg13g2_stdcell_slow_1p08V_125C, pin Q
* from CLK at 0.3294 ns input transition and 0.0648 pF load), which no corner
* exceeds, so every corner is read with the slowest logic.
ain [clk rst_n pd en tx] [clk_d rst_d pd_d en_d tx_d] sample_half
.model sample_half adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p)
aseq [clk_d rst_d pd_d en_d tx_d] [tx_bias_d tx_on_d rx_bias_d rx_on_d bias_on_d] sequencer
.model sequencer d_cosim simulation="$ROOT/build/cosim/rostrx_seq_cosim.so" delay=0.36n
aout [tx_bias_d tx_on_d rx_bias_d rx_on_d bias_on_d] [tx_bias tx_on rx_bias rx_on bias_on] flop_output
.model flop_output dac_bridge(out_low=0 out_high={vdd} t_rise=0.697n t_fall=0.557n input_load=1f)
.end
