rostrx bias mode steps

* SUPPLIES
vcc vcc 0 dc {vdd}
vddh vddh 0 dc {vddh}

* BENCH REFERENCE CURRENT
* The bench's own PTAT reference, 5 uA at 27 C, sunk from the iref pin. Its
* output is a current source with a real compliance: the current falls off
* below about 0.3 V on the pin (99.5% at 0.3 V, 76% at 0.1 V), as a cascoded
* NMOS sink's would, so the pin's voltage in every state is the circuit's.
biref iref 0 i=5u*(temper+273.15)/300.15*tanh(v(iref)/0.1)

* LINE LOAD
* Stand-in for the core's bias network on one line, with the TX pairs'
* sizes.
.subckt lineload line vcc vss
xcd line vss cap_cmim w=36u l=36u                  $ 2 pF line decoupling
xq1p vcc b1p e1 vss npn13G2 Nx=4
xq1n vcc b1n e1 vss npn13G2 Nx=4
xr1p line b1p vss rppd w=1u l=7.512u               $ 2 kohm
xr1n line b1n vss rppd w=1u l=7.512u
xre1 e1 vss vss rppd w=4.97u l=0.5u                $ 40 ohm, 320 ohm an emitter
xq2p vcc b2p e2 vss npn13G2 Nx=20
xq2n vcc b2n e2 vss npn13G2 Nx=20
xr2p line b2p vss rppd w=1u l=1.284u               $ 400 ohm
xr2n line b2n vss rppd w=1u l=1.284u
xre2 e2 vss vss rppd w=24.84u l=0.5u               $ 8 ohm
.ends

* CONTROL PATH
.subckt control source out out_n vcc vddh vss
rsource source buffered 50
xbuffer in buffered vcc vss sg13g2_buf_2
xshift in out out_n vcc vddh vss rostrx_shift
.ends

* SEQUENCE
* 500 MHz cycles: sleep, TX at 20 ns (tx_on one cycle later), TX to RX at
* 90 ns (rx_bias one cycle and rx_on two cycles later), sleep at 160 ns,
* power-down at 200 ns and a restart at 400 ns. tx_bias rises again wake ns
* after bias_on, as the sequencer raises it after its wake count, and tx_on
* one cycle later.
.param wake=20n
.param restart_tx={400n + wake}
vtx_bias tx_bias_src 0 pwl(0 0 20n 0 20.05n {vdd} 90n {vdd} 90.05n 0 {restart_tx} 0 {restart_tx + 50p} {vdd})
vtx_on tx_on_src 0 pwl(0 0 22n 0 22.05n {vdd} 90n {vdd} 90.05n 0 {restart_tx + 2n} 0 {restart_tx + 2.05n} {vdd})
vbias_on bias_on_src 0 pwl(0 {vdd} 200n {vdd} 200.05n 0 400n 0 400.05n {vdd})
vrx_bias rx_bias_src 0 pwl(0 0 92n 0 92.05n {vdd} 160n {vdd} 160.05n 0)
vrx_on rx_on_src 0 pwl(0 0 94n 0 94.05n {vdd} 160n {vdd} 160.05n 0)
xc_txb tx_bias_src tx_bias tx_bias_n vcc vddh 0 control
xc_txo tx_on_src tx_on tx_on_n vcc vddh 0 control
xc_rxb rx_bias_src rx_bias rx_bias_n vcc vddh 0 control
xc_rxo rx_on_src rx_on rx_on_n vcc vddh 0 control
xc_bon bias_on_src bias_on bias_on_n vcc vddh 0 control

* BIAS, DRIVERS AND LINES
xbias iref tx_bias tx_bias_n rx_bias rx_bias_n bias_on bias_on_n gtx gtx grx grx vcc vddh 0 rostrx_bias
xdrive_tx gtx btx tx_on_n vddh 0 rostrx_linedrv
xdrive_rx grx brx rx_on_n vddh 0 rostrx_linedrv
xload_tx btx vcc 0 lineload
xload_rx brx vcc 0 lineload

.options method=gear reltol=1e-4
.csparam restart_tx_s={restart_tx}
.control
set num_threads=1
save gtx grx btx brx tx_bias tx_bias_n rx_bias rx_bias_n bias_on xc_txb.in xc_bon.in vcc vddh iref xbias.vkb
save vcc#branch vddh#branch
save @q.xload_tx.xq1p.qnpn13g2[ic] @q.xload_tx.xq2p.qnpn13g2[ic] @q.xload_rx.xq1p.qnpn13g2[ic] @q.xload_rx.xq2p.qnpn13g2[ic]
save @n.xbias.xmpo.nsg13_hv_pmos[ids]
let stop = restart_tx_s + 64n
tran 5p $&stop 0 10p
let ids = @n.xbias.xmpo.nsg13_hv_pmos[ids]
let half_vdd = vcc[0]/2
let half_vddh = vddh[0]/2

* LEVEL SHIFT
meas tran shift_rise trig v(xc_txb.in) val=$&half_vdd rise=1 targ v(tx_bias) val=$&half_vddh rise=1
meas tran shift_fall trig v(xc_txb.in) val=$&half_vdd fall=1 targ v(tx_bias) val=$&half_vddh fall=1
meas tran shift_n_fall trig v(xc_txb.in) val=$&half_vdd rise=1 targ v(tx_bias_n) val=$&half_vddh fall=1
meas tran shift_n_rise trig v(xc_txb.in) val=$&half_vdd fall=1 targ v(tx_bias_n) val=$&half_vddh rise=1
let shift_all = vector(4)
let shift_all[0] = shift_rise
let shift_all[1] = shift_fall
let shift_all[2] = shift_n_fall
let shift_all[3] = shift_n_rise
let shift_delay_ns = 1e9*vecmax(shift_all)
print shift_delay_ns

* SWITCH TIMES
meas tran t_tx_bias_on when v(tx_bias)=$&half_vddh rise=1
meas tran t_tx_bias_off when v(tx_bias)=$&half_vddh fall=1
meas tran t_rx_bias_on when v(rx_bias)=$&half_vddh rise=1
meas tran t_rx_bias_off when v(rx_bias)=$&half_vddh fall=1

* SETTLED VALUES
* Each mode is read 60 ns after its *_on edge, sleep at the end of the run.
meas tran sleep_start_ids find ids at=19n
meas tran tx_ids find ids at=82n
meas tran rx_ids find ids at=154n
meas tran sleep_ids find ids at=199n
meas tran sleep_gtx find v(gtx) at=19n
meas tran sleep_grx find v(grx) at=19n
meas tran sleep_btx find v(btx) at=19n
meas tran sleep_brx find v(brx) at=19n
meas tran tx_gtx find v(gtx) at=82n
meas tran tx_grx find v(grx) at=82n
meas tran tx_btx find v(btx) at=82n
meas tran tx_brx find v(brx) at=82n
meas tran rx_gtx find v(gtx) at=154n
meas tran rx_grx find v(grx) at=154n
meas tran rx_btx find v(btx) at=154n
meas tran rx_brx find v(brx) at=154n
meas tran end_gtx find v(gtx) at=199n
meas tran end_grx find v(grx) at=199n
meas tran end_btx find v(btx) at=199n
meas tran end_brx find v(brx) at=199n

* MIRROR AFTER EACH SWITCH
* Error of the x100 drain current 1 ns after each steering edge against the
* settled value of the state it enters (the break and sleep both settle on
* the dump).
let t1 = t_tx_bias_on + 1n
let t2 = t_tx_bias_off + 1n
let t3 = t_rx_bias_on + 1n
let t4 = t_rx_bias_off + 1n
meas tran ids_1 find ids at=$&t1
meas tran ids_2 find ids at=$&t2
meas tran ids_3 find ids at=$&t3
meas tran ids_4 find ids at=$&t4
let mirror_error_tx_on_pct = 100*abs(ids_1 - tx_ids)/tx_ids
let mirror_error_tx_off_pct = 100*abs(ids_2 - sleep_ids)/sleep_ids
let mirror_error_rx_on_pct = 100*abs(ids_3 - rx_ids)/rx_ids
let mirror_error_rx_off_pct = 100*abs(ids_4 - sleep_ids)/sleep_ids
let mirror_all = vector(4)
let mirror_all[0] = mirror_error_tx_on_pct
let mirror_all[1] = mirror_error_tx_off_pct
let mirror_all[2] = mirror_error_rx_on_pct
let mirror_all[3] = mirror_error_rx_off_pct
let mirror_error_pct = vecmax(mirror_all)
let mirror_ua = 1e6*tx_ids
let mirror_sleep_ua = 1e6*sleep_ids
print mirror_ua mirror_sleep_ua mirror_error_tx_on_pct mirror_error_tx_off_pct mirror_error_rx_on_pct mirror_error_rx_off_pct mirror_error_pct

* LINE SETTLING
* Last time after the *_on source edge that the line is more than 3 mV from
* its value 60 ns later.
let after_tx = (time gt 22.025n) * (time lt 82n)
let late_tx = vecmax(after_tx * (abs(v(btx) - tx_btx) gt 3m) * time)
let tx_line_settle_ns = 1e9*(late_tx - 22.025n)
let after_rx = (time gt 94.025n) * (time lt 154n)
let late_rx = vecmax(after_rx * (abs(v(brx) - rx_brx) gt 3m) * time)
let rx_line_settle_ns = 1e9*(late_rx - 94.025n)
print tx_line_settle_ns rx_line_settle_ns

* LEVELS
let sleep_gtx_mv = 1000*sleep_gtx
let sleep_grx_mv = 1000*sleep_grx
let sleep_btx_mv = 1000*sleep_btx
let sleep_brx_mv = 1000*sleep_brx
let end_gtx_mv = 1000*end_gtx
let end_grx_mv = 1000*end_grx
let end_btx_mv = 1000*end_btx
let end_brx_mv = 1000*end_brx
let tx_gtx_mv = 1000*tx_gtx
let tx_btx_mv = 1000*tx_btx
let tx_idle_grx_mv = 1000*tx_grx
let tx_idle_brx_mv = 1000*tx_brx
let rx_grx_mv = 1000*rx_grx
let rx_brx_mv = 1000*rx_brx
let rx_idle_gtx_mv = 1000*rx_gtx
let rx_idle_btx_mv = 1000*rx_btx
print sleep_gtx_mv sleep_grx_mv sleep_btx_mv sleep_brx_mv end_gtx_mv end_grx_mv end_btx_mv end_brx_mv
print tx_gtx_mv tx_btx_mv tx_idle_grx_mv tx_idle_brx_mv rx_grx_mv rx_brx_mv rx_idle_gtx_mv rx_idle_btx_mv

* CURRENTS
meas tran tx_ic1 find @q.xload_tx.xq1p.qnpn13g2[ic] at=82n
meas tran tx_ic2 find @q.xload_tx.xq2p.qnpn13g2[ic] at=82n
meas tran rx_ic1 find @q.xload_rx.xq1p.qnpn13g2[ic] at=154n
meas tran rx_ic2 find @q.xload_rx.xq2p.qnpn13g2[ic] at=154n
meas tran tx_vddh_i find vddh#branch at=82n
meas tran rx_vddh_i find vddh#branch at=154n
meas tran sleep_vddh_i find vddh#branch at=199n
let tx_stage1_ma = 1000*tx_ic1
let tx_stage2_ma = 1000*tx_ic2
let rx_stage1_ma = 1000*rx_ic1
let rx_stage2_ma = 1000*rx_ic2
let tx_vddh_ma = -1000*tx_vddh_i
let rx_vddh_ma = -1000*rx_vddh_i
let sleep_vddh_ma = -1000*sleep_vddh_i
print tx_stage1_ma tx_stage2_ma rx_stage1_ma rx_stage2_ma tx_vddh_ma rx_vddh_ma sleep_vddh_ma

* POWER-DOWN
* Currents averaged over the last 20 ns of power-down, and the pin voltage.
meas tran pd_vddh_i avg vddh#branch from=380n to=400n
meas tran pd_vcc_i avg vcc#branch from=380n to=400n
meas tran pd_iref find v(iref) at=399n
let pd_vddh_ua = -1e6*pd_vddh_i
let pd_vcc_ua = -1e6*pd_vcc_i
let pd_iref_v = pd_iref
print pd_vddh_ua pd_vcc_ua pd_iref_v

* RESTART
* The x100 current at the tx_bias source edge, before the steering switch
* kicks it, against its settled value in the dump before power-down, vkb
* against its value 1 ns before the shifted tx_bias rises, and the TX line
* against its value 60 ns after the restart's tx_on, as from sleep.
meas tran t_bias_on when v(bias_on)=$&half_vddh rise=1 td=390n
meas tran t_restart_tx when v(tx_bias)=$&half_vddh rise=1 td=390n
meas tran restart_ids find ids at=$&restart_tx_s
meas tran dump_ids find ids at=199n
let restart_error_pct = 100*abs(restart_ids - dump_ids)/dump_ids
let restart_on = restart_tx_s + 2.025n
let restart_final = restart_on + 60n
meas tran restart_btx find v(btx) at=$&restart_final
let after_restart = (time gt restart_on) * (time lt restart_final)
let late_restart = vecmax(after_restart * (abs(v(btx) - restart_btx) gt 3m) * time)
let restart_line_settle_ns = 1e9*(late_restart - restart_on)
let before_tx = t_restart_tx - 1n
meas tran restart_vkb find v(xbias.vkb) at=$&before_tx
let after_bias_on = (time gt t_bias_on) * (time lt before_tx)
let late_vkb = vecmax(after_bias_on * (abs(v(xbias.vkb) - restart_vkb) gt 3m) * time)
let restart_vkb_ns = 1e9*(late_vkb - t_bias_on)
let restart_tx_gap_ns = 1e9*(t_restart_tx - t_bias_on)
let restart_line_over_sleep_ns = restart_line_settle_ns - tx_line_settle_ns
print restart_tx_gap_ns restart_error_pct restart_vkb_ns restart_line_settle_ns restart_line_over_sleep_ns
.endc
.end
