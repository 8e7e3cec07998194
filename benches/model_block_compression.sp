rostrx core with its tanks and reference lines, held 28 GHz tones in TX and RX for the model fit

.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
.include model_block.inc

.include model_tone.inc

* Gear, as in the compression bench. Trapezoidal integration stopped within
* 50 ps on the idle pairs. At 1 ps Gear reads the small-signal gain 0.5 dB
* below .sp, but a 0.5 ps step moved the 1 dB point by only 0.03 dB at tt.
.options method=gear

.control
set wr_singlescale
set wr_vecnames
save com_p com_n ant_p ant_n level_tx level_rx

* TX
tran 1p $&tstop 0 1p
let vcom = v(com_p) - v(com_n)
let vant = v(ant_p) - v(ant_n)
let level = v(level_tx)
wrdata block_tone_tx.txt vcom vant level

* RX
alterparam txmode=0
reset
tran 1p $&tstop 0 1p
let vcom = v(com_p) - v(com_n)
let vant = v(ant_p) - v(ant_n)
let level = v(level_rx)
wrdata block_tone_rx.txt vcom vant level
quit
.endc
.end
