rostrx TX power from both rails, with the sequencer as kit cells

.param wake=1 tx_fall=1u pd_start=0 pd_release=0.5n
.include sequenced_top.inc

* SEQUENCER AS KIT CELLS
xseq clk rst_n pd en tx tx_bias tx_on rx_bias rx_on bias_on vdd_seq 0 rostrx_seq_gates

* RF PORTS
rcom_p com_p 0 50
rcom_n com_n 0 50
rant_p ant_p 0 50
rant_n ant_n 0 50

.options method=gear reltol=1e-4
.csparam supply={vdd} high={vddh}

.control
save vcc#branch vddh#branch vseq#branch vbench#branch v(tx_on) v(tx_bias) v(rx_on) v(rx_bias) v(bias_on)
tran 2p 70n 0 10p

* AVERAGES OVER FIVE CLOCK CYCLES
* Taken from 60 ns to 70 ns, 43 ns after the 17 ns edge at which the wake
* count lets tx_bias rise, once the pairs' self-heating has settled.
meas tran tx_on_rise when v(tx_on)=0.6 rise=1
meas tran vcc_ma avg vcc#branch from=60n to=70n
meas tran vddh_ma avg vddh#branch from=60n to=70n
meas tran logic_ma avg vseq#branch from=60n to=70n
let tx_vcc_ma = -1e3*vcc_ma
let tx_vddh_ma = -1e3*vddh_ma
let tx_logic_ua = -1e6*logic_ma
let tx_power_mw = (tx_vcc_ma + tx_logic_ua*1e-3)*supply + tx_vddh_ma*high
print tx_vcc_ma tx_vddh_ma tx_logic_ua tx_power_mw

* MODE OF THE WINDOW
* TX is tx_bias, tx_on and bias_on high and both RX controls low.
meas tran tx_on_min min v(tx_on) from=60n to=70n
meas tran tx_bias_min min v(tx_bias) from=60n to=70n
meas tran bias_on_min min v(bias_on) from=60n to=70n
meas tran rx_on_max max v(rx_on) from=60n to=70n
meas tran rx_bias_max max v(rx_bias) from=60n to=70n
let highs = vector(3)
let highs[0] = tx_on_min
let highs[1] = tx_bias_min
let highs[2] = bias_on_min
let lows = vector(2)
let lows[0] = rx_on_max
let lows[1] = rx_bias_max
let power_high_min_v = vecmin(highs)
let power_low_max_mv = 1e3*vecmax(abs(lows))
print power_high_min_v power_low_max_mv
.endc
.end
