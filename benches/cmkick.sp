rostrx common-mode kick, ports terminated differentially only

.include static_top.inc

* PORT TERMINATIONS
* 100 ohm across each port and nothing to ground, so the common mode sees
* no port load
rtcom com_p com_n 100
rtant ant_p ant_n 100

* KICKS
* 1 mA for 20 ps into both sides of one node at 1 ns, 30 fC in all. Each run
* arms one pair of sources.
ikmid_p 0 xdut.mid_p pulse(0 0 1n 10p 10p 20p 1)
ikmid_n 0 xdut.mid_n pulse(0 0 1n 10p 10p 20p 1)
ikant_p 0 xdut.ant_c_p pulse(0 0 1n 10p 10p 20p 1)
ikant_n 0 xdut.ant_c_n pulse(0 0 1n 10p 10p 20p 1)

* With the vss feed, trapezoidal integration stopped 2 to 3 ns after the kick
* on a stage 1 transistor at every corner (timestep too small), so Gear is
* used. Its numerical damping at 1 ps steps is a few dB/ns near 47 GHz, small
* beside the measured decay but not zero.
.options method=gear

.control
set wr_singlescale
set wr_vecnames
save xdut.mid_p xdut.mid_n xdut.ant_c_p xdut.ant_c_n

* TX
alter @ikmid_p[pulse] = [ 0 1m 1n 10p 10p 20p 1 ]
alter @ikmid_n[pulse] = [ 0 1m 1n 10p 10p 20p 1 ]
tran 1p 12n 0 1p
let vcm = (v(xdut.mid_p) + v(xdut.mid_n))/2
wrdata cmkick_tx_mid.txt vcm

* A second tran in one session starts from a wrong operating point here,
* so every run begins with reset and sets its own sources.
reset
alter @ikant_p[pulse] = [ 0 1m 1n 10p 10p 20p 1 ]
alter @ikant_n[pulse] = [ 0 1m 1n 10p 10p 20p 1 ]
tran 1p 12n 0 1p
let vcm = (v(xdut.ant_c_p) + v(xdut.ant_c_n))/2
wrdata cmkick_tx_ant.txt vcm

* RX
alterparam txmode=0
reset
alter @ikmid_p[pulse] = [ 0 1m 1n 10p 10p 20p 1 ]
alter @ikmid_n[pulse] = [ 0 1m 1n 10p 10p 20p 1 ]
tran 1p 12n 0 1p
let vcm = (v(xdut.mid_p) + v(xdut.mid_n))/2
wrdata cmkick_rx_mid.txt vcm

alterparam txmode=0
reset
alter @ikant_p[pulse] = [ 0 1m 1n 10p 10p 20p 1 ]
alter @ikant_n[pulse] = [ 0 1m 1n 10p 10p 20p 1 ]
tran 1p 12n 0 1p
let vcm = (v(xdut.ant_c_p) + v(xdut.ant_c_n))/2
wrdata cmkick_rx_ant.txt vcm
.endc
.end
