rostrx reset release at the end of power-up with a -55 dBm tone at com, TX gain

* Both supplies are up from the start and the mirror has settled, as at the
* end of the powerup bench's vddh-first order, and the system releases reset
* at 10 ns with en and tx high. The ramps themselves are left out: 1 ps steps
* through the powerup bench's 1 us ramps, or through the mirror's start of
* about 1 us after vddh in its vcc-first order, would take hours of CPU, and
* the operating point with vddh up and vcc at 0 V does not converge at tt
* with KLU.
.param ramp=1n vcc_up=1 vddh_up=1
.param vcc_start=1n vddh_start=1n release=10n
.param tone_dbm=-55 window=30n
.param tone={14.142e-3*pow(10, (tone_dbm + 30)/20)}
.param stop={release + window}
.include powerup.inc

* RF PORTS
* As modes.inc, with the tone at com throughout and ant terminated.
bcom_p scom_p 0 v=tone*sin(2*pi*28e9*time)
bcom_n scom_n 0 v=-tone*sin(2*pi*28e9*time)
rcom_p scom_p com_p 50
rcom_n scom_n com_n 50
rant_p ant_p 0 50
rant_n ant_n 0 50

* SOLVER
* As modes.inc: Gear at 1 ps, KLU with 1 Gohm on every node.
.options method=gear reltol=1e-3 klu rshunt=1e9
.csparam half={vdd/2} stop_s={stop} final_from={stop - 2n}

.control
set num_threads=1
save v(rst_n) v(com_p) v(com_n) v(ant_p) v(ant_n) v(scom_p) v(scom_n) v(xdut.btx)
save l.xdut.xlant.lp#branch l.xdut.xlant.ln#branch
tran 1p $&stop_s 0 1p

* RELEASE AND RECORD
meas tran release_at when v(rst_n)=$&half rise=1
echo "release_s $&release_at" > edges.txt
set wr_singlescale
let a_com = (v(scom_p) - v(scom_n))/2
let b_ant = v(ant_p) - v(ant_n)
wrdata tx.txt a_com b_ant

* STAGE 2 AND LINE
meas tran peak2n max l.xdut.xlant.ln#branch
meas tran end2n avg l.xdut.xlant.ln#branch from=$&final_from to=$&stop_s
let stage2_peak_ratio = peak2n/end2n
meas tran line_final avg v(xdut.btx) from=$&final_from to=$&stop_s
let line_out = (abs(v(xdut.btx) - line_final) gt 3m)*time
let release_to_line_ns = 1e9*(vecmax(line_out) - release_at)
print stage2_peak_ratio release_to_line_ns
.endc
.end
