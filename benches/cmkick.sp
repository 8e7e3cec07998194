rostrx common-mode kick, ports terminated differentially only

.include static_top.inc

* PORT TERMINATIONS
* 100 ohm across each port and nothing to ground, so the common mode sees
* no port load
rtcom com_p com_n 100
rtant ant_p ant_n 100

* KICKS
* A Gaussian of 2.8 mA peak and 6 ps width into both sides of one node at
* 1.1 ns, about 30 fC a side, with its spectrum flat within 5 dB to 47 GHz.
* It has no corner, because the corners of a trapezoidal kick stopped the
* solver at fast_cold (timestep too small). Each run arms one pair.
.param kick_mid=0 kick_ant=0
.func kick(t) {2.8m*exp(-((t - 1.1n)/6p)**2)}
bkmid_p 0 xdut.mid_p i=kick_mid*kick(time)
bkmid_n 0 xdut.mid_n i=kick_mid*kick(time)
bkant_p 0 xdut.ant_c_p i=kick_ant*kick(time)
bkant_n 0 xdut.ant_c_n i=kick_ant*kick(time)

* With the vss feed, trapezoidal integration stopped 2 to 3 ns after the kick
* on a stage 1 transistor at every corner (timestep too small), so Gear is
* used. Its numerical damping at 1 ps steps is a few dB/ns near 47 GHz, small
* beside the measured decay but not zero.
.options method=gear

.control
set wr_singlescale
set wr_vecnames
save xdut.mid_p xdut.mid_n xdut.ant_c_p xdut.ant_c_n

* A second tran in one session starts from a wrong operating point here,
* so every run sets its mode and kick and begins with reset.

* TX
alterparam kick_mid=1
reset
tran 1p 12n 0 1p
let vcm = (v(xdut.mid_p) + v(xdut.mid_n))/2
wrdata cmkick_tx_mid.txt vcm

alterparam kick_mid=0
alterparam kick_ant=1
reset
tran 1p 12n 0 1p
let vcm = (v(xdut.ant_c_p) + v(xdut.ant_c_n))/2
wrdata cmkick_tx_ant.txt vcm

* RX
alterparam txmode=0
alterparam kick_mid=1
alterparam kick_ant=0
reset
tran 1p 12n 0 1p
let vcm = (v(xdut.mid_p) + v(xdut.mid_n))/2
wrdata cmkick_rx_mid.txt vcm

alterparam kick_mid=0
alterparam kick_ant=1
reset
tran 1p 12n 0 1p
let vcm = (v(xdut.ant_c_p) + v(xdut.ant_c_n))/2
wrdata cmkick_rx_ant.txt vcm
.endc
.end
