rostrx level shifter alone, static current on and off, delays and loss of vcc

* SUPPLIES
* vcc falls to 0 V over 20 ns from 120 ns with vddh up.
vcc vcc 0 pwl(0 {vdd} 120n {vdd} 140n 0)
vddh vddh 0 {vddh}

* INPUT
* A kit buffer as in the top cell, in from 10 ns to 50 ns and again from
* 90 ns, so that vcc falls with the shifter on.
vin source 0 pwl(0 0 10n 0 10.05n {vdd} 50n {vdd} 50.05n 0 90n 0 90.05n {vdd})
rsource source buffered 50
xbuffer in buffered vcc 0 sg13g2_buf_4
xshift in out out_n vcc vddh 0 rostrx_shift

* LOADS
* The steering and drain switch gates, about 0.1 pF each.
cout out 0 100f
cout_n out_n 0 100f

.options method=gear reltol=1e-4
.csparam half={vdd/2} half_high={vddh/2}

.control
set num_threads=1
save in out out_n vddh#branch
tran 5p 300n 0 50p

* STATIC CURRENT
meas tran on_i avg vddh#branch from=35n to=45n
meas tran off_i avg vddh#branch from=75n to=85n
meas tran loss_i avg vddh#branch from=250n to=300n
let on_ua = -1e6*on_i
let off_na = -1e9*off_i
let loss_na = -1e9*loss_i
print on_ua off_na loss_na

* DELAYS
meas tran rise trig v(in) val=$&half rise=1 targ v(out) val=$&half_high rise=1
meas tran fall trig v(in) val=$&half fall=1 targ v(out) val=$&half_high fall=1
meas tran n_fall trig v(in) val=$&half rise=1 targ v(out_n) val=$&half_high fall=1
meas tran n_rise trig v(in) val=$&half fall=1 targ v(out_n) val=$&half_high rise=1
let rise_ns = 1e9*rise
let fall_ns = 1e9*fall
let n_fall_ns = 1e9*n_fall
let n_rise_ns = 1e9*n_rise
print rise_ns fall_ns n_fall_ns n_rise_ns

* MAKE-BEFORE-BREAK
* How far each falling output leads the other output's rise.
let lead_on_ns = rise_ns - n_fall_ns
let lead_off_ns = n_rise_ns - fall_ns
print lead_on_ns lead_off_ns

* LOSS OF VCC
* Time from vcc reaching 0 V to the last instant out is above half vddh, and
* the outputs at the end.
let still_on = (v(out) gt half_high)*time
let loss_off_ns = 1e9*(vecmax(still_on) - 140n)
meas tran loss_out find v(out) at=300n
meas tran loss_out_n find v(out_n) at=300n
print loss_off_ns loss_out loss_out_n
.endc
.end
