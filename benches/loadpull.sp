rostrx TX load pull at VSWR 2 at ant

.include static_top.inc

* SOURCE
* 28 GHz tone at com through 100 ohm differential. The available power is
* held at -45 dBm for 1 ns while the tanks settle, then rises 5 dB/ns to
* -12 dBm. 3 dB of compression into the nominal load came at -15.8 dBm at
* slow_hot, the highest.
.param fin=28g hold=1n rate=5e9 pstart=-45 pstop=-12
.func level(t) {min(pstart + rate*max(t - hold, 0), pstop)}
bemf emf 0 v = sqrt(0.8*10**(level(time)/10))*sin(2*3.141592653589793*fin*time)
rin emf 0 1meg
esrc_p src_p 0 emf 0 0.5
esrc_n src_n 0 emf 0 -0.5
rsrc_p src_p com_p 50
rsrc_n src_n com_n 50

* LOAD
* Each side is rload in series with a reactance xload at fin, made of an
* inductor and a capacitor in series, so one netlist gives every phase. The
* 1 Mohm shunts only give the ports a DC path.
.param rload=50 xload=0 w0={2*3.141592653589793*fin} lmin=1p
.param lload={max(xload, 0)/w0 + lmin}
.param cload={1/(w0*(w0*lload - xload))}
rload_p ant_p lx_p {rload}
lload_p lx_p cx_p {lload}
cload_p cx_p 0 {cload}
rload_n ant_n lx_n {rload}
lload_n lx_n cx_n {lload}
cload_n cx_n 0 {cload}
rdc_p ant_p 0 1meg
rdc_n ant_n 0 1meg

* Gear, as in the compression bench
.options method=gear

* The nominal 100 ohm load comes first and sets the drive at 3 dB of
* compression. The four loads of VSWR 2 follow (reflection phase 0, 90, 180
* and 270 deg: 200, 80+j60, 50 and 80-j60 ohm differential), each from
* reset, because a second tran in one session starts from a wrong operating
* point here. Stage 2's TX pair has its collectors on ant and its idle RX
* pair on mid, with emitters xs2_etx and xs2_erx in the flat extraction.
.control
set wr_singlescale
set wr_vecnames
save src_p src_n com_p com_n ant_p ant_n xdut.mid_p xdut.mid_n xdut.ant_c_p xdut.ant_c_n
save xdut.xcore.xs2_etx xdut.xcore.xs2_erx
tran 1p 7.6n 0 1p
let vsrc = v(src_p) - v(src_n)
let vin = v(com_p) - v(com_n)
let vout = v(ant_p) - v(ant_n)
let vce_tx_p = v(xdut.ant_c_n) - v(xdut.xcore.xs2_etx)
let vce_tx_n = v(xdut.ant_c_p) - v(xdut.xcore.xs2_etx)
let vce_rx_p = v(xdut.mid_p) - v(xdut.xcore.xs2_erx)
let vce_rx_n = v(xdut.mid_n) - v(xdut.xcore.xs2_erx)
wrdata loadpull_nominal.txt vsrc vin vout vce_tx_p vce_tx_n vce_rx_p vce_rx_n
destroy all

foreach phase 0 90 180 270
  if $phase = 0
    alterparam rload=100
    alterparam xload=0
  end
  if $phase = 90
    alterparam rload=40
    alterparam xload=30
  end
  if $phase = 180
    alterparam rload=25
    alterparam xload=0
  end
  if $phase = 270
    alterparam rload=40
    alterparam xload=-30
  end
  reset
  tran 1p 7.6n 0 1p
  let vsrc = v(src_p) - v(src_n)
  let vin = v(com_p) - v(com_n)
  let vout = v(ant_p) - v(ant_n)
  let vce_tx_p = v(xdut.ant_c_n) - v(xdut.xcore.xs2_etx)
  let vce_tx_n = v(xdut.ant_c_p) - v(xdut.xcore.xs2_etx)
  let vce_rx_p = v(xdut.mid_p) - v(xdut.xcore.xs2_erx)
  let vce_rx_n = v(xdut.mid_n) - v(xdut.xcore.xs2_erx)
  wrdata loadpull_{$phase}.txt vsrc vin vout vce_tx_p vce_tx_n vce_rx_p vce_rx_n
  destroy all
end
.endc
.end
