* SUPPLIES AND GROUND
* vcc and vss each reach the macro through a stated 100 pH and 0.2 ohm, and
* every bench source returns to node 0, so the common mode never sees an
* ideal supply or ground. The sequencer cells have a source of their own
* (vseq, also at vdd) so that the logic current is read apart, and the
* bench's input drivers another (vbench).
vcc vcc_source 0 {vdd}
rsupply vcc_source vcc_feed 0.2
lsupply vcc_feed vcc 100p
rground vss vss_feed 0.2
lground vss_feed 0 100p
vddh vddh 0 {vddh}
vseq vdd_seq 0 {vdd}
vbench vdd_bench 0 {vdd}

* BENCH REFERENCE CURRENT
* The bench's own PTAT reference, 5 uA at 27 C, sunk from the iref pin. Its
* output is a current source with a real compliance: the current falls off
* below about 0.3 V on the pin (99.5% at 0.3 V, 76% at 0.1 V), as a cascoded
* NMOS sink's would, so the pin's voltage in every state is the circuit's.
biref iref 0 i=5u*(temper+273.15)/300.15*tanh(v(iref)/0.1)

* CLOCK AND CONTROLS
* 500 MHz with 50 ps edges, rising at 1 ns + 2 ns k. Reset is released at
* 0.5 ns and reaches the state flops at the 3 ns edge. en and tx rise at
* 4 ns when wake = 1 and are sampled at 5 ns, and tx falls at tx_fall.
vclk clk_source 0 pulse(0 {vdd} 1n 50p 50p 0.95n 2n)
vrst rst_source 0 pwl(0 0 0.5n 0 0.55n {vdd})
ven en_source 0 pwl(0 0 4n 0 4.05n {vdd*wake})
vtx tx_source 0 pwl(0 0 4n 0 4.05n {vdd*wake} {tx_fall} {vdd*wake} {tx_fall+50p} 0)
rclk clk_source clk_in 50
rrst rst_source rst_in 50
ren en_source en_in 50
rtx tx_source tx_in 50
xbclk clk clk_in vdd_bench 0 sg13g2_buf_2
xbrst rst_n rst_in vdd_bench 0 sg13g2_buf_2
xben en en_in vdd_bench 0 sg13g2_buf_2
xbtx tx tx_in vdd_bench 0 sg13g2_buf_2

* BIAS ENABLE
* Held high through 50 ohm, standing in for the sequencer's bias_on until the
* sequencer drives it.
vbon bon_source 0 {vdd}
rbon bon_source bias_on 50

* DEVICE UNDER TEST
.include ../cells/rostrx.sp
xdut com_p com_n ant_p ant_n vcc vddh vss iref tx_bias tx_on rx_bias rx_on bias_on rostrx
