rostrx Verilog-A model, two tones 100 MHz apart about 28 GHz

.include model_card.inc

* TONES
* Written by the records script for each run: txmode and ptone, the available
* power of each tone in dBm. A 20 ns window holds whole cycles of both tones
* and of both third-order products from 2.5 ns.
.include twotone_level.inc
.param fa=27.95g fb=28.05g
vmode mode 0 {1.2*txmode}
n1 com_p com_n ant_p ant_n mode rostrx_fit

bemf emf 0 v = sqrt(0.8*10**(ptone/10))*(sin(2*3.141592653589793*fa*time) + sin(2*3.141592653589793*fb*time))
rin emf 0 1meg
ecom_p scom_p 0 emf 0 {0.5*txmode}
ecom_n scom_n 0 emf 0 {-0.5*txmode}
eant_p sant_p 0 emf 0 {0.5*(1-txmode)}
eant_n sant_n 0 emf 0 {-0.5*(1-txmode)}
rcom_p scom_p com_p 50
rcom_n scom_n com_n 50
rant_p sant_p ant_p 50
rant_n sant_n ant_n 50

.control
pre_osdi $MODEL_OSDI
set wr_singlescale
set wr_vecnames
save com_p com_n ant_p ant_n
tran 0.2p 23n 2n 0.2p
let vcom = v(com_p) - v(com_n)
let vant = v(ant_p) - v(ant_n)
wrdata twotone.txt vcom vant
quit
.endc
.end
