rostrx iref pin shorted to vss, pair and supply currents against the PTAT sink

.include static_top.inc

* PIN SHORT
* 1 ohm from iref to vss in the short runs. The bench's sink stays on the pin,
* but with the pin at tens of microvolts its compliance leaves it under a
* nanoamp. In the nominal runs the resistor is 1 Tohm.
.param short_ohm=1e12
rpin iref vss {short_ohm}

* RF PORTS
rcom_p com_p 0 50
rcom_n com_n 0 50
rant_p ant_p 0 50
rant_n ant_n 0 50

.options method=gear reltol=1e-4

.control
set num_threads=1

* COLLECTOR CURRENTS
* Each tank half carries one device's collector current from its tap. In TX
* stage 1 collects through the mid tank and stage 2 through the ant tank, in
* RX stage 1 through the com tank and stage 2 through the mid tank. The
* half on the p node conducts from the pin to the tap, so its sign is turned.
* Each case runs from reset in a plot of its own, so the nominal figures are
* carried to the short runs in variables.
save vcc#branch vddh#branch v(iref) v(vss)
save l.xdut.xlcom.lp#branch l.xdut.xlcom.ln#branch l.xdut.xlmid.lp#branch l.xdut.xlmid.ln#branch
save l.xdut.xlant.lp#branch l.xdut.xlant.ln#branch

* TX WITH THE SINK
alterparam txmode=1
alterparam short_ohm=1e12
reset
tran 20p 10n 0 200p
meas tran i1 avg l.xdut.xlmid.lp#branch from=8n to=10n
meas tran i2 avg l.xdut.xlmid.ln#branch from=8n to=10n
meas tran i3 avg l.xdut.xlant.lp#branch from=8n to=10n
meas tran i4 avg l.xdut.xlant.ln#branch from=8n to=10n
meas tran i5 avg vcc#branch from=8n to=10n
let tx_stage1_p_ma = -1e3*i1
let tx_stage1_n_ma = 1e3*i2
let tx_stage2_p_ma = -1e3*i3
let tx_stage2_n_ma = 1e3*i4
let tx_vcc_ma = -1e3*i5
print tx_stage1_p_ma tx_stage1_n_ma tx_stage2_p_ma tx_stage2_n_ma tx_vcc_ma
set nominal_1p = $&tx_stage1_p_ma
set nominal_1n = $&tx_stage1_n_ma
set nominal_2p = $&tx_stage2_p_ma
set nominal_2n = $&tx_stage2_n_ma
set nominal_vcc = $&tx_vcc_ma

* TX WITH THE SHORT
alterparam short_ohm=1
reset
tran 20p 10n 0 200p
meas tran i1 avg l.xdut.xlmid.lp#branch from=8n to=10n
meas tran i2 avg l.xdut.xlmid.ln#branch from=8n to=10n
meas tran i3 avg l.xdut.xlant.lp#branch from=8n to=10n
meas tran i4 avg l.xdut.xlant.ln#branch from=8n to=10n
meas tran i5 avg vcc#branch from=8n to=10n
meas tran pin avg v(iref) from=8n to=10n
meas tran ground avg v(vss) from=8n to=10n
let tx_short_stage1_p_ma = -1e3*i1
let tx_short_stage1_n_ma = 1e3*i2
let tx_short_stage2_p_ma = -1e3*i3
let tx_short_stage2_n_ma = 1e3*i4
let tx_short_vcc_ma = -1e3*i5
let tx_short_iref_ua = 1e6*(pin - ground)
print tx_short_stage1_p_ma tx_short_stage1_n_ma tx_short_stage2_p_ma tx_short_stage2_n_ma tx_short_vcc_ma tx_short_iref_ua
let tx_stage1_p_ratio = tx_short_stage1_p_ma/$nominal_1p
let tx_stage1_n_ratio = tx_short_stage1_n_ma/$nominal_1n
let tx_stage2_p_ratio = tx_short_stage2_p_ma/$nominal_2p
let tx_stage2_n_ratio = tx_short_stage2_n_ma/$nominal_2n
let tx_vcc_ratio = tx_short_vcc_ma/$nominal_vcc
print tx_stage1_p_ratio tx_stage1_n_ratio tx_stage2_p_ratio tx_stage2_n_ratio tx_vcc_ratio
let ratios = vector(4)*0
let ratios[0] = tx_stage1_p_ratio
let ratios[1] = tx_stage1_n_ratio
let ratios[2] = tx_stage2_p_ratio
let ratios[3] = tx_stage2_n_ratio
let tx_pair_ratio_max = vecmax(ratios)
set tx_worst = $&tx_pair_ratio_max

* RX WITH THE SINK
alterparam txmode=0
alterparam short_ohm=1e12
reset
tran 20p 10n 0 200p
meas tran i1 avg l.xdut.xlcom.lp#branch from=8n to=10n
meas tran i2 avg l.xdut.xlcom.ln#branch from=8n to=10n
meas tran i3 avg l.xdut.xlmid.lp#branch from=8n to=10n
meas tran i4 avg l.xdut.xlmid.ln#branch from=8n to=10n
meas tran i5 avg vcc#branch from=8n to=10n
let rx_stage1_p_ma = -1e3*i1
let rx_stage1_n_ma = 1e3*i2
let rx_stage2_p_ma = -1e3*i3
let rx_stage2_n_ma = 1e3*i4
let rx_vcc_ma = -1e3*i5
print rx_stage1_p_ma rx_stage1_n_ma rx_stage2_p_ma rx_stage2_n_ma rx_vcc_ma
set nominal_1p = $&rx_stage1_p_ma
set nominal_1n = $&rx_stage1_n_ma
set nominal_2p = $&rx_stage2_p_ma
set nominal_2n = $&rx_stage2_n_ma
set nominal_vcc = $&rx_vcc_ma

* RX WITH THE SHORT
alterparam short_ohm=1
reset
tran 20p 10n 0 200p
meas tran i1 avg l.xdut.xlcom.lp#branch from=8n to=10n
meas tran i2 avg l.xdut.xlcom.ln#branch from=8n to=10n
meas tran i3 avg l.xdut.xlmid.lp#branch from=8n to=10n
meas tran i4 avg l.xdut.xlmid.ln#branch from=8n to=10n
meas tran i5 avg vcc#branch from=8n to=10n
meas tran pin avg v(iref) from=8n to=10n
meas tran ground avg v(vss) from=8n to=10n
let rx_short_stage1_p_ma = -1e3*i1
let rx_short_stage1_n_ma = 1e3*i2
let rx_short_stage2_p_ma = -1e3*i3
let rx_short_stage2_n_ma = 1e3*i4
let rx_short_vcc_ma = -1e3*i5
let rx_short_iref_ua = 1e6*(pin - ground)
print rx_short_stage1_p_ma rx_short_stage1_n_ma rx_short_stage2_p_ma rx_short_stage2_n_ma rx_short_vcc_ma rx_short_iref_ua
let rx_stage1_p_ratio = rx_short_stage1_p_ma/$nominal_1p
let rx_stage1_n_ratio = rx_short_stage1_n_ma/$nominal_1n
let rx_stage2_p_ratio = rx_short_stage2_p_ma/$nominal_2p
let rx_stage2_n_ratio = rx_short_stage2_n_ma/$nominal_2n
let rx_vcc_ratio = rx_short_vcc_ma/$nominal_vcc
print rx_stage1_p_ratio rx_stage1_n_ratio rx_stage2_p_ratio rx_stage2_n_ratio rx_vcc_ratio

* WORST PAIR
let ratios = vector(5)*0
let ratios[0] = rx_stage1_p_ratio
let ratios[1] = rx_stage1_n_ratio
let ratios[2] = rx_stage2_p_ratio
let ratios[3] = rx_stage2_n_ratio
let ratios[4] = $tx_worst
let pair_ratio_max = vecmax(ratios)
print pair_ratio_max
.endc
.end
