rostrx Verilog-A model, held 28 GHz tones in TX and RX

.include model_card.inc
.param txmode=1
vmode mode 0 {1.2*txmode}
n1 com_p com_n ant_p ant_n mode rostrx_fit

.include model_tone.inc

.control
pre_osdi $MODEL_OSDI
set wr_singlescale
set wr_vecnames
save com_p com_n ant_p ant_n level_tx level_rx

* TX
* The model's resonators need 0.2 ps with trapezoidal integration: at 1 ps
* its 1 dB point read 0.24 dB low at tt.
tran 0.2p $&tstop 0 0.2p
let vcom = v(com_p) - v(com_n)
let vant = v(ant_p) - v(ant_n)
let level = v(level_tx)
wrdata model_tone_tx.txt vcom vant level

* RX
alterparam txmode=0
reset
tran 0.2p $&tstop 0 0.2p
let vcom = v(com_p) - v(com_n)
let vant = v(ant_p) - v(ant_n)
let level = v(level_rx)
wrdata model_tone_rx.txt vcom vant level
quit
.endc
.end
