rostrx power-down current from both rails, with the sequencer as kit cells

* pd is high from the start and never falls, so the operating point is the
* power-down state: every flop cleared, bias_on low and the clock held high
* at the sequencer's OR gate. en and tx are high, as a system that powers the
* element down in TX would leave them.
.param wake=1 tx_fall=1u pd_start=1 pd_release=1u
.include sequenced_top.inc

* SEQUENCER AS KIT CELLS
xseq clk rst_n pd en tx tx_bias tx_on rx_bias rx_on bias_on vdd_seq 0 rostrx_seq_gates

* RF PORTS
rcom_p com_p 0 50
rcom_n com_n 0 50
rant_p ant_p 0 50
rant_n ant_n 0 50

.options method=gear reltol=1e-4

.control
set num_threads=1
save vcc#branch vddh#branch vseq#branch vbench#branch v(bias_on) v(tx_on) v(rx_on) v(iref)
save @n.xdut.xbias.xmpd.nsg13_hv_pmos[ids] @n.xdut.xbias.xmpo.nsg13_hv_pmos[ids]
tran 5p 24n 0 20p

* AVERAGES OVER FIVE CLOCK CYCLES
meas tran vcc_a avg vcc#branch from=14n to=24n
meas tran vddh_a avg vddh#branch from=14n to=24n
meas tran logic_a avg vseq#branch from=14n to=24n
meas tran clock_driver_a avg vbench#branch from=14n to=24n
meas tran bias_on_max max v(bias_on) from=0 to=24n
meas tran bias_on_min min v(bias_on) from=0 to=24n
meas tran tx_on_max max v(tx_on) from=0 to=24n
meas tran tx_on_min min v(tx_on) from=0 to=24n
meas tran rx_on_max max v(rx_on) from=0 to=24n
meas tran rx_on_min min v(rx_on) from=0 to=24n
meas tran iref_pin_v avg v(iref) from=14n to=24n
meas tran diode_a avg @n.xdut.xbias.xmpd.nsg13_hv_pmos[ids] from=14n to=24n
meas tran x100_a avg @n.xdut.xbias.xmpo.nsg13_hv_pmos[ids] from=14n to=24n
let pd_vcc_ua = -1e6*vcc_a
let pd_vddh_ua = -1e6*vddh_a
let pd_logic_ua = -1e6*logic_a
let bench_driver_ua = -1e6*clock_driver_a
let pd_current_ua = pd_vcc_ua + pd_vddh_ua + pd_logic_ua
let pd_diode_ua = 1e6*abs(diode_a)
let pd_x100_ua = 1e6*abs(x100_a)
let pd_rest_ua = pd_current_ua - pd_diode_ua

* MODE OF THE RUN
* bias_on and both lines must stay low from the start to the end.
let bias_on_ends = vector(2)
let bias_on_ends[0] = abs(bias_on_max)
let bias_on_ends[1] = abs(bias_on_min)
let line_ends = vector(4)
let line_ends[0] = abs(tx_on_max)
let line_ends[1] = abs(tx_on_min)
let line_ends[2] = abs(rx_on_max)
let line_ends[3] = abs(rx_on_min)
let pd_bias_on_max_mv = 1e3*vecmax(bias_on_ends)
let pd_lines_max_mv = 1e3*vecmax(line_ends)
print pd_vcc_ua pd_vddh_ua pd_logic_ua bench_driver_ua pd_current_ua
print pd_diode_ua pd_x100_ua pd_rest_ua pd_bias_on_max_mv pd_lines_max_mv iref_pin_v
.endc
.end
