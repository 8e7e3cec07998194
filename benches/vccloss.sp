rostrx loss of vcc in TX with vddh up, with the sequencer as kit cells

* SUPPLIES
* As sequenced_top.inc, except that vcc and the sequencer's own supply fall
* to 0 V over 20 ns from 40 ns, once the TX line has settled. vddh and the
* bench's input drivers stay up, as the system's would. The fall is a half
* cosine, because at fast_cold a stage device stopped the run with a
* timestep too small at the corner of a linear ramp.
.param loss=40n fall=20n
.func falling(t) {0.5 + 0.5*cos(pi*min(max((t - loss)/fall, 0), 1))}
bvcc vcc_source 0 v={vdd}*falling(time)
rsupply vcc_source vcc_feed 0.2
lsupply vcc_feed vcc 100p
rground vss vss_feed 0.2
lground vss_feed 0 100p
vddh vddh 0 {vddh}
bseq vdd_seq 0 v={vdd}*falling(time)
vbench vdd_bench 0 {vdd}

* BENCH REFERENCE CURRENT
biref iref 0 i=5u*(temper+273.15)/300.15*tanh(v(iref)/0.1)

* CLOCK AND CONTROLS
* As sequenced_top.inc with wake = 1: en and tx rise at 16 ns, the wake
* edge is at 17 ns, after the wake count that reset loads, and tx_on follows
* at 19 ns. pd stays low. The clock keeps running.
vclk clk_source 0 pulse(0 {vdd} 1n 50p 50p 0.95n 2n)
vrst rst_source 0 pwl(0 0 0.5n 0 0.55n {vdd})
ven en_source 0 pwl(0 0 16n 0 16.05n {vdd})
vtx tx_source 0 pwl(0 0 16n 0 16.05n {vdd})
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

* RF PORTS
rcom_p com_p 0 50
rcom_n com_n 0 50
rant_p ant_p 0 50
rant_n ant_n 0 50

.options method=gear reltol=1e-4
.csparam gone={loss+fall} half_high={vddh/2}

.control
set num_threads=1
save bvcc#branch vddh#branch v(vcc)
save v(xdut.btx) v(xdut.brx) v(xdut.gtx) v(xdut.grx) v(xdut.txo_hn)
tran 10p 100n 0 200p

* TX BEFORE THE LOSS
meas tran tx_btx find v(xdut.btx) at=39n
meas tran tx_vddh avg vddh#branch from=37n to=39n
let tx_btx_v = tx_btx
let tx_vddh_ma = -1e3*tx_vddh
print tx_btx_v tx_vddh_ma

* AFTER THE LOSS
* Averages over the last five clock cycles, from 30 ns after vcc reached 0 V.
meas tran vddh_a avg vddh#branch from=90n to=100n
meas tran vcc_a avg bvcc#branch from=90n to=100n
meas tran vcc_end avg v(vcc) from=90n to=100n
meas tran btx_a avg v(xdut.btx) from=90n to=100n
meas tran brx_a avg v(xdut.brx) from=90n to=100n
meas tran gtx_a avg v(xdut.gtx) from=90n to=100n
meas tran grx_a avg v(xdut.grx) from=90n to=100n
let loss_vddh_ua = -1e6*vddh_a
let loss_vcc_back_ua = 1e6*vcc_a
let loss_vcc_current_ua = abs(loss_vcc_back_ua)
let loss_vcc_mv = 1e3*vcc_end
let loss_btx_mv = 1e3*btx_a
let loss_brx_mv = 1e3*brx_a
let loss_gtx_v = gtx_a
let loss_grx_v = grx_a
let lines = vector(2)*0
let lines[0] = abs(btx_a)
let lines[1] = abs(brx_a)
let loss_line_v = vecmax(lines)
print loss_vddh_ua loss_vcc_back_ua loss_vcc_current_ua loss_vcc_mv
print loss_btx_mv loss_brx_mv loss_gtx_v loss_grx_v loss_line_v

* SHIFTER AND LINE
* Times from vcc reaching 0 V to the last instant that the tx_on shifter's
* out_n is still low, and that the TX line is still above 0.1 V.
let shift_on = (v(xdut.txo_hn) lt $&half_high)*time
let line_up = (v(xdut.btx) gt 0.1)*time
let loss_shift_off_ns = 1e9*(vecmax(shift_on) - gone)
let loss_line_down_ns = 1e9*(vecmax(line_up) - gone)
print loss_shift_off_ns loss_line_down_ns
.endc
.end
