rostrx sequencer as kit standard cells, function and supply current

* SUPPLIES
* The sequencer and the clock buffer each have a source of their own, so
* that their currents are measured apart from the other buffers.
vsupply vdd     0 {vdd}
vseq    vdd_seq 0 {vdd}
vclkbuf vdd_clk 0 {vdd}

* CLOCK AND CONTROLS
* 500 MHz clock with 50 ps edges, rising at 1 ns + 2 ns k. Controls change
* on falling clock edges with 50 ps edges. Reset is released at 4 ns, en
* and tx rise at 40 ns (wake to TX), tx falls at 80 ns (TX to RX) and en
* falls at 100 ns (back to sleep).
vclk  clk_src 0 pulse(0 {vdd} 1n 50p 50p 0.95n 2n)
vrst  rst_src 0 pwl(0 0 4n 0 4.05n {vdd})
ven   en_src  0 pwl(0 0 40n 0 40.05n {vdd} 100n {vdd} 100.05n 0)
vtx   tx_src  0 pwl(0 0 40n 0 40.05n {vdd} 80n {vdd} 80.05n 0)
rclk  clk_src clk_in 50
rrst  rst_src rst_in 50
ren   en_src  en_in  50
rtx   tx_src  tx_in  50
xbclk clk   clk_in vdd_clk 0 sg13g2_buf_2
xbrst rst_n rst_in vdd     0 sg13g2_buf_2
xben  en    en_in  vdd     0 sg13g2_buf_2
xbtx  tx    tx_in  vdd     0 sg13g2_buf_2

* SEQUENCER
xseq clk rst_n en tx tx_bias_q tx_on_q rx_bias_q rx_on_q vdd_seq 0 rostrx_seq_gates

* OUTPUT BUFFERS
* Each buffer drives 10 fF, an estimate of a level-shifter input and its wire.
xbtxb tx_bias tx_bias_q vdd 0 sg13g2_buf_4
xbtxo tx_on   tx_on_q   vdd 0 sg13g2_buf_4
xbrxb rx_bias rx_bias_q vdd 0 sg13g2_buf_4
xbrxo rx_on   rx_on_q   vdd 0 sg13g2_buf_4
cltxb tx_bias 0 10f
cltxo tx_on   0 10f
clrxb rx_bias 0 10f
clrxo rx_on   0 10f

.options method=gear reltol=1e-4
.csparam half={vdd/2}

.control
set num_threads=1
save v(clk) v(xseq.release_sync_1) v(tx_bias_q) v(tx_on_q) v(rx_bias_q) v(rx_on_q) i(vseq) i(vclkbuf)
tran 2p 110n

* MEASURES START AT ZERO
let release_edge_s = 0
let wake_edge_s = 0
let change_edge_s = 0
let sleep_edge_s = 0
let state_release_s = 0
let tx_bias_rise_s = 0
let tx_on_rise_s = 0
let tx_bias_fall_s = 0
let tx_on_fall_s = 0
let rx_bias_rise_s = 0
let rx_on_rise_s = 0
let rx_bias_fall_s = 0
let rx_on_fall_s = 0

* SAMPLING EDGES
* Rising edges of the buffered clock: the first after reset release, the
* one that samples the wake, the one that samples tx low, and the one that
* samples en low.
meas tran release_edge_s when v(clk)=$&half rise=1 td=4.5n
meas tran wake_edge_s    when v(clk)=$&half rise=1 td=40.5n
meas tran change_edge_s  when v(clk)=$&half rise=1 td=80.5n
meas tran sleep_edge_s   when v(clk)=$&half rise=1 td=100.5n

* RESET RELEASE
meas tran state_release_s when v(xseq.release_sync_1)=$&half rise=1

* SEQUENCER OUTPUT EDGES
meas tran tx_bias_rise_s when v(tx_bias_q)=$&half rise=1
meas tran tx_on_rise_s   when v(tx_on_q)=$&half   rise=1
meas tran tx_bias_fall_s when v(tx_bias_q)=$&half fall=1
meas tran tx_on_fall_s   when v(tx_on_q)=$&half   fall=1
meas tran rx_bias_rise_s when v(rx_bias_q)=$&half rise=1
meas tran rx_on_rise_s   when v(rx_on_q)=$&half   rise=1
meas tran rx_bias_fall_s when v(rx_bias_q)=$&half fall=1
meas tran rx_on_fall_s   when v(rx_on_q)=$&half   fall=1

* OUTPUTS HELD LOW THROUGH RESET AND SLEEP
meas tran tx_bias_sleep_max max v(tx_bias_q) from=0 to=41n
meas tran tx_on_sleep_max   max v(tx_on_q)   from=0 to=41n
meas tran rx_bias_sleep_max max v(rx_bias_q) from=0 to=81n
meas tran rx_on_sleep_max   max v(rx_on_q)   from=0 to=81n

* CURRENTS
* Ten whole clock periods in sleep (en low, state flops out of reset) and
* ten in TX (tx_on up).
meas tran seq_sleep_a   avg i(vseq)    from=15n to=35n
meas tran seq_tx_a      avg i(vseq)    from=55n to=75n
meas tran clock_sleep_a avg i(vclkbuf) from=15n to=35n

* EVERY MEASURE FOUND ITS EVENT
* A failed measure keeps the zero set before it.
let found = 0
let found = found + (release_edge_s gt 0)
let found = found + (wake_edge_s gt 0)
let found = found + (change_edge_s gt 0)
let found = found + (sleep_edge_s gt 0)
let found = found + (state_release_s gt 0)
let found = found + (tx_bias_rise_s gt 0)
let found = found + (tx_on_rise_s gt 0)
let found = found + (tx_bias_fall_s gt 0)
let found = found + (tx_on_fall_s gt 0)
let found = found + (rx_bias_rise_s gt 0)
let found = found + (rx_on_rise_s gt 0)
let found = found + (rx_bias_fall_s gt 0)
let found = found + (rx_on_fall_s gt 0)
if found < 13
  echo "logic: only $&found of 13 edges found"
  quit 1
end

* EDGE TIMES
let tx_bias_rise_ns = tx_bias_rise_s * 1e9
let tx_on_rise_ns   = tx_on_rise_s * 1e9
let tx_bias_fall_ns = tx_bias_fall_s * 1e9
let tx_on_fall_ns   = tx_on_fall_s * 1e9
let rx_bias_rise_ns = rx_bias_rise_s * 1e9
let rx_on_rise_ns   = rx_on_rise_s * 1e9
let rx_bias_fall_ns = rx_bias_fall_s * 1e9
let rx_on_fall_ns   = rx_on_fall_s * 1e9
let release_edge_ns = release_edge_s * 1e9
let wake_edge_ns    = wake_edge_s * 1e9
let change_edge_ns  = change_edge_s * 1e9
let sleep_edge_ns   = sleep_edge_s * 1e9
let state_release_ns = state_release_s * 1e9
print release_edge_ns state_release_ns
print wake_edge_ns change_edge_ns sleep_edge_ns
print tx_bias_rise_ns tx_on_rise_ns tx_bias_fall_ns tx_on_fall_ns
print rx_bias_rise_ns rx_on_rise_ns rx_bias_fall_ns rx_on_fall_ns

* SEQUENCE AGAINST THE RTL
* Each edge must follow its expected clock edge by less than one period.
* Reset release reaches the state flops at the second edge after it. Wake
* raises tx_bias at edge k and tx_on at k+1. TX to RX drops tx_on and
* tx_bias at k and raises rx_bias at k+1 and rx_on at k+2. en low drops
* rx_bias and rx_on at k.
let period = 2e-9
let wake_to_tx_bias   = (tx_bias_rise_s - wake_edge_s) / period
let wake_to_tx_on     = (tx_on_rise_s - wake_edge_s) / period
let change_to_tx_bias = (tx_bias_fall_s - change_edge_s) / period
let change_to_tx_on   = (tx_on_fall_s - change_edge_s) / period
let change_to_rx_bias = (rx_bias_rise_s - change_edge_s) / period
let change_to_rx_on   = (rx_on_rise_s - change_edge_s) / period
let sleep_to_rx_bias  = (rx_bias_fall_s - sleep_edge_s) / period
let sleep_to_rx_on    = (rx_on_fall_s - sleep_edge_s) / period
let release_to_state = (state_release_s - release_edge_s) / period
let sequence_errors = 0
let sequence_errors = sequence_errors + (floor(release_to_state) ne 1)
let sequence_errors = sequence_errors + (floor(wake_to_tx_bias) ne 0)
let sequence_errors = sequence_errors + (floor(wake_to_tx_on) ne 1)
let sequence_errors = sequence_errors + (floor(change_to_tx_bias) ne 0)
let sequence_errors = sequence_errors + (floor(change_to_tx_on) ne 0)
let sequence_errors = sequence_errors + (floor(change_to_rx_bias) ne 1)
let sequence_errors = sequence_errors + (floor(change_to_rx_on) ne 2)
let sequence_errors = sequence_errors + (floor(sleep_to_rx_bias) ne 0)
let sequence_errors = sequence_errors + (floor(sleep_to_rx_on) ne 0)
let sequence_errors = sequence_errors + (tx_bias_sleep_max gt half)
let sequence_errors = sequence_errors + (tx_on_sleep_max gt half)
let sequence_errors = sequence_errors + (rx_bias_sleep_max gt half)
let sequence_errors = sequence_errors + (rx_on_sleep_max gt half)
let clock_to_output_ns = (tx_bias_rise_s - wake_edge_s) * 1e9
print clock_to_output_ns sequence_errors

* SUPPLY CURRENT
* The sequencer's own vdd current, without the input and output buffers.
* The clock buffer's current, which charges the flops' clock pins, is
* printed beside it.
let logic_sleep_current_ua = -seq_sleep_a * 1e6
let logic_tx_current_ua    = -seq_tx_a * 1e6
let logic_clock_buffer_sleep_current_ua = -clock_sleep_a * 1e6
print logic_sleep_current_ua logic_tx_current_ua logic_clock_buffer_sleep_current_ua
.endc

.end
