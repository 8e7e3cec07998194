rostrx power-up in TX in each supply order, with the sequencer as kit cells

* POWER-UP ORDER
* order = 0 ramps vcc first, order = 1 vddh first. Each supply ramps in
* 1 us, as fast as a board's supply switch, and the second starts as the
* first arrives. The system releases reset 10 ns after the second is up.
.param ramp=1u hold=10n vcc_up=0 vddh_up=0
.param vddh_first={order}
.param vcc_start={2n + vddh_first*ramp}
.param vddh_start={2n + (1 - vddh_first)*ramp}
.param release={2n + 2*ramp + hold}
.include powerup.inc

* RF PORTS
rcom_p com_p 0 50
rcom_n com_n 0 50
rant_p ant_p 0 50
rant_n ant_n 0 50

* At slow_cold the run stopped mid-way through the vcc ramp, with vcc near
* 0.6 V, with a timestep too small on an npn13G2 at zero current, in one
* supply order or the other, with 1 Gohm on every node, a gmin of 10 pS, a
* 1 or 2 ns maximum step, half-cosine ramps or 100 iterations a step. KLU
* with 100 iterations a step, 10 pS and 1 Gohm (about 10 pA and 1 nA at
* these voltages) runs both orders at tt and slow_cold.
.options method=gear reltol=1e-4 klu rshunt=1e9 gmin=1e-11 itl4=100
.param stop=5u
.csparam half={vdd/2} stop_s={stop} final_from={stop - 100n} drift_at={stop - 500n}

.control
set num_threads=1
save v(rst_n) v(xdut.btx) v(xdut.brx)
save l.xdut.xlmid.lp#branch l.xdut.xlmid.ln#branch l.xdut.xlant.lp#branch l.xdut.xlant.ln#branch
tran 100p $&stop_s 0 10n

* COLLECTOR CURRENTS
* In TX, stage 1 collects through the mid tank and stage 2 through the ant
* tank, one device through each half. The half on the p node conducts from
* the pin to the tap, so its sign is turned. Settled values are the means of
* both devices over the last 100 ns.
meas tran peak1p min l.xdut.xlmid.lp#branch
meas tran peak1n max l.xdut.xlmid.ln#branch
meas tran peak2p min l.xdut.xlant.lp#branch
meas tran peak2n max l.xdut.xlant.ln#branch
meas tran end1p avg l.xdut.xlmid.lp#branch from=$&final_from to=$&stop_s
meas tran end1n avg l.xdut.xlmid.ln#branch from=$&final_from to=$&stop_s
meas tran end2p avg l.xdut.xlant.lp#branch from=$&final_from to=$&stop_s
meas tran end2n avg l.xdut.xlant.ln#branch from=$&final_from to=$&stop_s
let peaks1 = vector(2)*0
let peaks1[0] = -peak1p
let peaks1[1] = peak1n
let peaks2 = vector(2)*0
let peaks2[0] = -peak2p
let peaks2[1] = peak2n
let stage1_peak_ma = 1e3*vecmax(peaks1)
let stage2_peak_ma = 1e3*vecmax(peaks2)
let stage1_settled_ma = 1e3*(end1n - end1p)/2
let stage2_settled_ma = 1e3*(end2n - end2p)/2
let stage1_peak_ratio = stage1_peak_ma/stage1_settled_ma
let stage2_peak_ratio = stage2_peak_ma/stage2_settled_ma
print stage1_peak_ma stage1_settled_ma stage1_peak_ratio
print stage2_peak_ma stage2_settled_ma stage2_peak_ratio

* TX LINE AFTER THE RELEASE
* Time from the reset release at the pin to the last instant the TX line is
* more than 3 mV from its final value, the mean over the last 100 ns. The
* drift over the last 500 ns shows that the final value is settled.
meas tran release_at when v(rst_n)=$&half rise=1
meas tran line_final avg v(xdut.btx) from=$&final_from to=$&stop_s
meas tran line_before find v(xdut.btx) at=$&drift_at
let line_out = (abs(v(xdut.btx) - line_final) gt 3m)*time
let release_to_line_ns = 1e9*(vecmax(line_out) - release_at)
let line_final_v = line_final
let line_drift_mv = 1e3*abs(line_final - line_before)
meas tran rx_line_peak max v(xdut.brx)
let rx_line_peak_mv = 1e3*rx_line_peak
print release_to_line_ns line_final_v line_drift_mv rx_line_peak_mv
.endc
.end
