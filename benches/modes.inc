* TIMING
* The run starts powered down and in reset. Both are released at 0.5 ns, the
* 1 ns edge samples pd low and starts the bias generator and the wake count,
* and the wake edge, the first that may raise a reference, is at wake_at
* (17 ns). en and tx are high from 16 ns, so the wake edge samples them. tx
* falls one window later, on the falling edge before the change edge, and
* the run ends one window after the change edge. The window must be an odd
* number of nanoseconds, or tx falls on a rising edge.
.param wake=1 pd_start=1 pd_release=0.5n
.include sequenced_top.inc
.param tx_fall={wake_at + window} tone_swap={wake_at + 0.5n + window}
.param stop={wake_at + 1.3n + 2*window}
.param tone={14.142e-3*pow(10, (tone_dbm + 30)/20)}

* RF PORTS
* 100 ohm differential at both ends. The com tone runs from 16.5 ns to the
* swap and the ant tone from then on, so each source is a plain termination
* while the other port is driven. Both gates switch at a zero of the tone.
vgate_tx gate_tx 0 pwl(0 0 {wake_at - 0.5n} 0 {wake_at - 0.49n} 1 {tone_swap} 1 {tone_swap+10p} 0)
vgate_rx gate_rx 0 pwl(0 0 {tone_swap} 0 {tone_swap+10p} 1)
bcom_p scom_p 0 v=tone*sin(2*pi*28e9*time)*v(gate_tx)
bcom_n scom_n 0 v=-tone*sin(2*pi*28e9*time)*v(gate_tx)
bant_p sant_p 0 v=tone*sin(2*pi*28e9*time)*v(gate_rx)
bant_n sant_n 0 v=-tone*sin(2*pi*28e9*time)*v(gate_rx)
rcom_p scom_p com_p 50
rcom_n scom_n com_n 50
rant_p sant_p ant_p 50
rant_n sant_n ant_n 50

* SOLVER
* Gear steps of at most 1 ps, 36 to a tone cycle. The trapezoidal rule blew
* up from the operating point within 20 ps, at 0.2 ps steps too, on the dump
* and idle npn13G2 devices, while Gear at 0.2 ps stayed quiet, so the fault is
* numerical. Gear damps the tanks as the step grows: TX gain read 1.8, 0.9
* and 0.3 dB below sparam at 2, 1.5 and 1 ps at tt. KLU factors this matrix
* about 20 times faster than the default solver, but its operating point
* failed (singular at tt, no convergence at slow_hot) until every node got
* 1 Gohm to ground, about 1 nA at these voltages.
.options method=gear reltol=1e-3 klu rshunt=1e9

.csparam half={vdd/2} half_high={vddh/2} window_s={window} stop_s={stop} wake_look={wake_at - 0.5n}
.control
set num_threads=1
save v(clk) v(pd) v(bias_on) v(tx_bias) v(tx_on) v(rx_bias) v(rx_on)
save v(com_p) v(com_n) v(ant_p) v(ant_n) v(scom_p) v(scom_n) v(sant_p) v(sant_n)
save v(xdut.txb_h) v(xdut.txo_hn) v(xdut.rxb_h) v(xdut.rxo_hn)
save v(xdut.btx) v(xdut.brx)
tran 1p $&stop_s 0 1p

* SAMPLING EDGES
meas tran pd_fall when v(pd)=$&half fall=1
meas tran pd_edge when v(clk)=$&half rise=1 td=$&pd_fall
meas tran wake_edge when v(clk)=$&half rise=1 td=$&wake_look
let change_after = wake_edge + window_s + 0.5n
meas tran change_edge when v(clk)=$&half rise=1 td=$&change_after
echo "pd_edge_s $&pd_edge" > edges.txt
echo "wake_edge_s $&wake_edge" >> edges.txt
echo "change_edge_s $&change_edge" >> edges.txt

* MODE WINDOWS
* Each control's first transitions at the macro pins, and the highest line
* control before the wake edge, so that the script can check that every
* measuring window lies in the mode it is meant for.
meas tran bias_on_rise when v(bias_on)=$&half rise=1
meas tran tx_bias_rise when v(tx_bias)=$&half rise=1
meas tran tx_on_rise when v(tx_on)=$&half rise=1
meas tran tx_on_fall when v(tx_on)=$&half fall=1
meas tran tx_bias_fall when v(tx_bias)=$&half fall=1
meas tran rx_bias_rise when v(rx_bias)=$&half rise=1
meas tran rx_on_rise when v(rx_on)=$&half rise=1
meas tran count_control_max max v(tx_on) from=0 to=$&wake_edge
meas tran count_bias_max max v(tx_bias) from=0 to=$&wake_edge
let rx_bias_high = rx_bias_rise + 0.5n
let rx_on_high = rx_on_rise + 0.5n
meas tran rx_bias_late_min min v(rx_bias) from=$&rx_bias_high to=$&stop_s
meas tran rx_on_late_min min v(rx_on) from=$&rx_on_high to=$&stop_s
echo "bias_on_rise_s $&bias_on_rise" >> edges.txt
echo "tx_bias_rise_s $&tx_bias_rise" >> edges.txt
echo "tx_on_rise_s $&tx_on_rise" >> edges.txt
echo "tx_on_fall_s $&tx_on_fall" >> edges.txt
echo "tx_bias_fall_s $&tx_bias_fall" >> edges.txt
echo "rx_bias_rise_s $&rx_bias_rise" >> edges.txt
echo "rx_on_rise_s $&rx_on_rise" >> edges.txt
echo "count_line_max_v $&count_control_max" >> edges.txt
echo "count_bias_max_v $&count_bias_max" >> edges.txt
echo "rx_bias_late_min_v $&rx_bias_late_min" >> edges.txt
echo "rx_on_late_min_v $&rx_on_late_min" >> edges.txt

* TONE RECORDS
* Input is the incident wave at the driven port, half the source voltage.
set wr_singlescale
let a_com = (v(scom_p) - v(scom_n))/2
let b_ant = v(ant_p) - v(ant_n)
let a_ant = (v(sant_p) - v(sant_n))/2
let b_com = v(com_p) - v(com_n)
wrdata tx.txt a_com b_ant
wrdata rx.txt a_ant b_com

* WAKE CHAIN
* Times from the sampling edge: the control at the macro pin, the shifted
* control, and the line within 3 mV of its value one window later (the last
* time before then that it is farther away).
meas tran wake_bias_pin when v(tx_bias)=$&half rise=1
meas tran wake_line_pin when v(tx_on)=$&half rise=1
meas tran wake_line_shifted when v(xdut.txo_hn)=$&half_high fall=1
let tx_final_at = wake_edge + window_s
meas tran tx_line_final find v(xdut.btx) at=$&tx_final_at
let tx_line_out = (abs(v(xdut.btx) - tx_line_final) gt 3m) * (time lt tx_final_at)
let tx_line_in = vecmax(time*tx_line_out)
let wake_clock_to_bias_ns = (wake_bias_pin - wake_edge)*1e9
let wake_clock_to_on_ns = (wake_line_pin - wake_edge)*1e9
let wake_shift_ns = (wake_line_shifted - wake_line_pin)*1e9
let wake_line_settle_ns = (tx_line_in - wake_edge)*1e9
print wake_clock_to_bias_ns wake_clock_to_on_ns wake_shift_ns wake_line_settle_ns

* CHANGE CHAIN
meas tran change_off_pin when v(tx_on)=$&half fall=1
meas tran change_bias_pin when v(rx_bias)=$&half rise=1
meas tran change_line_pin when v(rx_on)=$&half rise=1
meas tran change_line_shifted when v(xdut.rxo_hn)=$&half_high fall=1
let rx_final_at = change_edge + window_s
meas tran rx_line_final find v(xdut.brx) at=$&rx_final_at
let rx_line_out = (abs(v(xdut.brx) - rx_line_final) gt 3m) * (time lt rx_final_at)
let rx_line_in = vecmax(time*rx_line_out)
let change_clock_to_off_ns = (change_off_pin - change_edge)*1e9
let change_clock_to_bias_ns = (change_bias_pin - change_edge)*1e9
let change_clock_to_on_ns = (change_line_pin - change_edge)*1e9
let change_shift_ns = (change_line_shifted - change_line_pin)*1e9
let change_line_settle_ns = (rx_line_in - change_edge)*1e9
print change_clock_to_off_ns change_clock_to_bias_ns change_clock_to_on_ns change_shift_ns change_line_settle_ns

* SETTLED LINES
print tx_line_final rx_line_final
.endc
