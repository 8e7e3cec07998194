rostrx RX overdrive at ant and gain recovery

.include static_top.inc

* SOURCE AND LOAD
* 28 GHz tone at ant through 100 ohm differential, com loaded by 100 ohm
* differential. The available power is held at -50 dBm while the tanks
* settle, rises 20 dB/ns to -10 dBm (pmax), the RX input that every pair must
* withstand, stays there for 0.8 ns and falls back to -50 dBm at tdrop in a
* tanh edge of 20 ps, because PWL corners stopped the solver in the model
* block runs. The run ends 7.2 ns after tdrop, which leaves 2 ns of
* recovered gain after the 5 ns limit.
.param fin=28g hold=1.2n rate=20e9 pstart=-50 pmax=-10 dwell=0.8n
.param tdrop={hold + (pmax - pstart)/rate + dwell}
.func dbm(p) {sqrt(0.8*10**(p/10))}
.func level(t) {min(pstart + rate*max(t - hold, 0), pmax)}
bemf emf 0 v = (dbm(pstart) + (dbm(level(time)) - dbm(pstart))*0.5*(1 - tanh((time - tdrop)/20p)))*sin(2*3.141592653589793*fin*time)
rin emf 0 1meg
esrc_p src_p 0 emf 0 0.5
esrc_n src_n 0 emf 0 -0.5
rsrc_p src_p ant_p 50
rsrc_n src_n ant_n 50
rload_p com_p 0 50
rload_n com_n 0 50

* Gear, as in the compression bench
.options method=gear

* The extracted core is flat, so each stage's emitter node is xsN_etx or
* xsN_erx. The TX pairs' collectors are on mid (stage 1) and ant (stage 2),
* the RX pairs' on com (stage 1) and mid (stage 2).
.control
set wr_singlescale
set wr_vecnames
* RX by alterparam, as in the other two-mode benches
alterparam txmode=0
reset
save src_p src_n com_p com_n ant_p ant_n xdut.com_c_p xdut.com_c_n xdut.mid_p xdut.mid_n xdut.ant_c_p xdut.ant_c_n
save xdut.xcore.xs1_etx xdut.xcore.xs1_erx xdut.xcore.xs2_etx xdut.xcore.xs2_erx
tran 1p 11.7n 0 1p
let vsrc = v(src_p) - v(src_n)
let vin = v(ant_p) - v(ant_n)
let vout = v(com_p) - v(com_n)
let vce_s1tx_p = v(xdut.mid_n) - v(xdut.xcore.xs1_etx)
let vce_s1tx_n = v(xdut.mid_p) - v(xdut.xcore.xs1_etx)
let vce_s1rx_p = v(xdut.com_c_p) - v(xdut.xcore.xs1_erx)
let vce_s1rx_n = v(xdut.com_c_n) - v(xdut.xcore.xs1_erx)
let vce_s2tx_p = v(xdut.ant_c_n) - v(xdut.xcore.xs2_etx)
let vce_s2tx_n = v(xdut.ant_c_p) - v(xdut.xcore.xs2_etx)
let vce_s2rx_p = v(xdut.mid_p) - v(xdut.xcore.xs2_erx)
let vce_s2rx_n = v(xdut.mid_n) - v(xdut.xcore.xs2_erx)
wrdata rx_overdrive.txt vsrc vin vout vce_s1tx_p vce_s1tx_n vce_s1rx_p vce_s1rx_n vce_s2tx_p vce_s2tx_n vce_s2rx_p vce_s2rx_n
.endc
.end
