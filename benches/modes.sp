rostrx whole circuit with the sequencer, sleep to TX then TX to RX

* SUPPLIES
* vcc reaches the macro through a stated 100 pH and 0.2 ohm, so that the
* common mode never sees an ideal supply.
vcc vcc_source 0 {vdd}
rsupply vcc_source vcc_feed 0.2
lsupply vcc_feed vcc 100p
vddh vddh 0 {vddh}
vlogic vlogic 0 {vdd}

* BENCH REFERENCE CURRENT
* The bench's own PTAT reference, 5 uA at 27 C, sunk from the iref pin.
biref iref 0 i=5u*(temper+273.15)/300.15
rirefpar iref 0 1g

* CLOCK AND CONTROLS
* 500 MHz with 50 ps edges, rising at 1, 3, 5 ns and so on. Controls change
* on falling edges: reset is released at 2 ns, en and tx rise at 8 ns and are
* sampled at 9 ns, tx falls at 70 ns and is sampled at 71 ns.
vclk clk_source 0 pulse(0 {vdd} 1n 50p 50p 0.95n 2n)
vrst rst_source 0 pwl(0 0 2n 0 2.05n {vdd})
ven en_source 0 pwl(0 0 8n 0 8.05n {vdd})
vtx tx_source 0 pwl(0 0 8n 0 8.05n {vdd} 70n {vdd} 70.05n 0)
rclk clk_source clk_in 50
rrst rst_source rst_in 50
ren en_source en_in 50
rtx tx_source tx_in 50
xbclk clk clk_in vlogic 0 sg13g2_buf_2
xbrst rst_n rst_in vlogic 0 sg13g2_buf_2
xben en en_in vlogic 0 sg13g2_buf_2
xbtx tx tx_in vlogic 0 sg13g2_buf_2

* SEQUENCER
* The RTL runs in d_cosim. The delay plus half of each output ramp is the
* slow Liberty clock-to-output of sg13g2_dfrbp_1 (sg13g2_stdcell_slow_1p08V_125C,
* pin Q from CLK at 0.3294 ns input transition and 0.0648 pF load).
ain [clk rst_n en tx] [clk_d rst_d en_d tx_d] sample_half
.model sample_half adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p)
aseq [clk_d rst_d en_d tx_d] [tx_bias_d tx_on_d rx_bias_d rx_on_d] sequencer
.model sequencer d_cosim simulation="$ROOT/build/cosim/rostrx_seq_cosim.so" delay=0.36n
aout [tx_bias_d tx_on_d rx_bias_d rx_on_d] [tx_bias tx_on rx_bias rx_on] flop_output
.model flop_output dac_bridge(out_low=0 out_high={vdd} t_rise=0.697n t_fall=0.557n input_load=1f)

* RF PORTS
* 100 ohm differential at both ends, -30 dBm available. The com tone is on
* until tx falls and the ant tone from then on, so each source is a plain
* termination while the other port is driven.
bcom_p scom_p 0 v=14.1e-3*sin(2*pi*28e9*time)*(time < 70e-9 ? 1 : 0)
bcom_n scom_n 0 v=-14.1e-3*sin(2*pi*28e9*time)*(time < 70e-9 ? 1 : 0)
bant_p sant_p 0 v=14.1e-3*sin(2*pi*28e9*time)*(time < 70e-9 ? 0 : 1)
bant_n sant_n 0 v=-14.1e-3*sin(2*pi*28e9*time)*(time < 70e-9 ? 0 : 1)
rcom_p scom_p com_p 50
rcom_n scom_n com_n 50
rant_p sant_p ant_p 50
rant_n sant_n ant_n 50

* DEVICE UNDER TEST
.include ../cells/rostrx.sp
xdut com_p com_n ant_p ant_n vcc vddh 0 iref tx_bias tx_on rx_bias rx_on rostrx

.options method=gear reltol=1e-4
.csparam half={vdd/2} half_high={vddh/2}
.control
save v(clk) v(tx_bias) v(tx_on) v(rx_bias) v(rx_on)
save v(com_p) v(com_n) v(ant_p) v(ant_n) v(scom_p) v(scom_n) v(sant_p) v(sant_n)
save v(xdut.txb_h) v(xdut.txo_hn) v(xdut.rxb_h) v(xdut.rxo_hn)
save v(xdut.gtx) v(xdut.grx) v(xdut.btx) v(xdut.brx)
save vcc#branch vddh#branch
tran 1p 132n 0 2p


* SAMPLING EDGES
meas tran wake_edge when v(clk)=$&half rise=1 td=8.5n
meas tran change_edge when v(clk)=$&half rise=1 td=70.5n
echo "wake_edge_s $&wake_edge" > edges.txt
echo "change_edge_s $&change_edge" >> edges.txt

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
* control, and the line within 3 mV of its value 60 ns later (the last time
* before then that it is farther away).
meas tran wake_bias_pin when v(tx_bias)=$&half rise=1
meas tran wake_line_pin when v(tx_on)=$&half rise=1
meas tran wake_bias_shifted when v(xdut.txb_h)=$&half_high rise=1
meas tran wake_line_shifted when v(xdut.txo_hn)=$&half_high fall=1
let tx_final_at = wake_edge + 60n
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
let rx_final_at = change_edge + 60n
meas tran rx_line_final find v(xdut.brx) at=$&rx_final_at
let rx_line_out = (abs(v(xdut.brx) - rx_line_final) gt 3m) * (time lt rx_final_at)
let rx_line_in = vecmax(time*rx_line_out)
let change_clock_to_off_ns = (change_off_pin - change_edge)*1e9
let change_clock_to_on_ns = (change_line_pin - change_edge)*1e9
let change_line_settle_ns = (rx_line_in - change_edge)*1e9
print change_clock_to_off_ns change_clock_to_on_ns change_line_settle_ns

* SETTLED LINES AND SUPPLY
print tx_line_final rx_line_final
.endc
.end
