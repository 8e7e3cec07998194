* SUPPLIES
* As sequenced_top.inc, with vcc and vddh ramped from their initial levels,
* 0 V or up. The sequencer's own source follows vcc, which feeds it in the
* macro. The bench's input drivers are the system's and are up throughout.
vcc vcc_source 0 pwl(0 {vdd*vcc_up} {vcc_start} {vdd*vcc_up} {vcc_start + ramp} {vdd})
rsupply vcc_source vcc_feed 0.2
lsupply vcc_feed vcc 100p
rground vss vss_feed 0.2
lground vss_feed 0 100p
vddh vddh 0 pwl(0 {vddh*vddh_up} {vddh_start} {vddh*vddh_up} {vddh_start + ramp} {vddh})
vseq vdd_seq 0 pwl(0 {vdd*vcc_up} {vcc_start} {vdd*vcc_up} {vcc_start + ramp} {vdd})
vbench vdd_bench 0 {vdd}

* BENCH REFERENCE CURRENT
biref iref 0 i=5u*(temper+273.15)/300.15*tanh(v(iref)/0.1)

* CLOCK AND CONTROLS
* en and tx are high throughout, and rst_n is held low until the release.
* The clock runs in a burst from 3 ns before the release. Past the
* synchroniser, any wake count and the two state edges its flops only
* toggle, and its edges would set the time step of the whole run, so the
* burst must cover the wake count and no more.
.param clock_cycles=20
vclk clk_source 0 pulse(0 {vdd} {release - 3n} 50p 50p 0.95n 2n {clock_cycles})
vrst rst_source 0 pwl(0 0 {release} 0 {release + 50p} {vdd})
ven en_source 0 {vdd}
vtx tx_source 0 {vdd}
vpd pd_source 0 0
rclk clk_source clk_in 50
rrst rst_source rst_in 50
rpd pd_source pd_in 50
ren en_source en_in 50
rtx tx_source tx_in 50
xbclk clk clk_in vdd_bench 0 sg13g2_buf_2
xbrst rst_n rst_in vdd_bench 0 sg13g2_buf_2
xbpd pd pd_in vdd_bench 0 sg13g2_buf_2
xben en en_in vdd_bench 0 sg13g2_buf_2
xbtx tx tx_in vdd_bench 0 sg13g2_buf_2

* DEVICE UNDER TEST
.include ../cells/rostrx.sp
xdut com_p com_n ant_p ant_n vcc vddh vss iref tx_bias tx_on rx_bias rx_on bias_on rostrx

* SEQUENCER AS KIT CELLS
xseq clk rst_n pd en tx tx_bias tx_on rx_bias rx_on bias_on vdd_seq 0 rostrx_seq_gates
