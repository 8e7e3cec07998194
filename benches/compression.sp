rostrx TX output 1 dB compression at 28 GHz

.include static_top.inc

* SOURCE AND LOAD
* 28 GHz tone at com through 100 ohm differential. The available power is
* held at -50 dBm for 2 ns while the tanks settle, then rises 2 dB/ns to
* -12 dBm, past 3 dB of compression at every corner. At 5 dB/ns OP1dB moved
* by 0.03 dB at most against 1 dB/ns.
.param fin=28g hold=2n rate=2e9 pstart=-50
bemf emf 0 v = sqrt(0.8*10**((pstart + rate*max(time - hold, 0))/10))*sin(2*3.141592653589793*fin*time)
rin emf 0 1meg
esrc_p src_p 0 emf 0 0.5
esrc_n src_n 0 emf 0 -0.5
rsrc_p src_p com_p 50
rsrc_n src_n com_n 50
rload_p ant_p 0 50
rload_n ant_n 0 50

* With the vss feed, trapezoidal integration stopped at -40 C on the idle
* dump transistor of the bias cell (timestep too small), so Gear is used.
.options method=gear

* The extracted core is flat, so the emitter node of stage 2 is xs2_etx.
.control
set wr_singlescale
set wr_vecnames
save com_p com_n ant_p ant_n xdut.ant_c_p xdut.ant_c_n xdut.xcore.xs2_etx
tran 1p 21n 0 1p
let vin = v(com_p) - v(com_n)
let vout = v(ant_p) - v(ant_n)
let vce_p = v(xdut.ant_c_n) - v(xdut.xcore.xs2_etx)
let vce_n = v(xdut.ant_c_p) - v(xdut.xcore.xs2_etx)
wrdata compression_tx.txt vin vout vce_p vce_n
.endc
.end
