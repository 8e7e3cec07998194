rostrx sleep current from both rails, with the sequencer as kit cells

* The logic current is simulated. The sequencer runs as its Yosys netlist of
* kit cells with the 500 MHz clock running and en low, on its own source.
.param wake=0 tx_fall=1u pd_start=0 pd_release=0.5n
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
save vcc#branch vddh#branch vseq#branch vbench#branch v(tx_bias) v(rx_bias) v(tx_on) v(rx_on) v(bias_on)
tran 2p 30n 0 10p

* AVERAGES OVER FIVE CLOCK CYCLES
* From 20 ns, three cycles after the wake count's last edge at 15 ns.
meas tran vcc_a avg vcc#branch from=20n to=30n
meas tran vddh_a avg vddh#branch from=20n to=30n
meas tran logic_a avg vseq#branch from=20n to=30n
meas tran clock_driver_a avg vbench#branch from=20n to=30n
meas tran tx_bias_max max v(tx_bias) from=2n to=30n
meas tran rx_bias_max max v(rx_bias) from=2n to=30n

* MODE OF THE WINDOW
* Sleep is every mode control low with the bias generator running.
meas tran tx_on_max max v(tx_on) from=20n to=30n
meas tran rx_on_max max v(rx_on) from=20n to=30n
meas tran bias_on_min min v(bias_on) from=20n to=30n
let controls = vector(4)
let controls[0] = tx_bias_max
let controls[1] = rx_bias_max
let controls[2] = tx_on_max
let controls[3] = rx_on_max
let sleep_control_max_mv = 1e3*vecmax(abs(controls))
let sleep_bias_on_min_v = bias_on_min
let sleep_vcc_ua = -1e6*vcc_a
let sleep_vddh_ua = -1e6*vddh_a
let sleep_logic_ua = -1e6*logic_a
let bench_driver_ua = -1e6*clock_driver_a
let sleep_current_ua = sleep_vcc_ua + sleep_vddh_ua + sleep_logic_ua
print sleep_vcc_ua sleep_vddh_ua sleep_logic_ua bench_driver_ua sleep_current_ua tx_bias_max rx_bias_max
print sleep_control_max_mv sleep_bias_on_min_v
.endc
.end
