rostrx sequencer as kit standard cells, function and supply current

* SUPPLIES
* The sequencer and the clock buffer each have a source of their own, so
* that their currents are measured apart from the other buffers.
vsupply vdd     0 {vdd}
vseq    vdd_seq 0 {vdd}
vclkbuf vdd_clk 0 {vdd}

* CLOCK AND CONTROLS
* 500 MHz clock with 50 ps edges, rising at 1 ns + 2 ns k. Controls change
* on falling clock edges with 50 ps edges, except the rise of pd.
* - Reset is released at 4 ns, so the wake count runs from the 5 ns edge to
*   the 21 ns edge.
* - en and tx rise at 44 ns (wake to TX), tx falls at 80 ns (TX to RX), en
*   falls at 100 ns (back to sleep) and rises at 104 ns with tx low.
* - pd rises at 106.5 ns, with clk low and RX_REF up, where an edge that
*   the clear did not cover would raise rx_on. It falls at 136 ns, and the
*   count then runs from the 137 ns edge to the 153 ns edge.
vclk  clk_src 0 pulse(0 {vdd} 1n 50p 50p 0.95n 2n)
vrst  rst_src 0 pwl(0 0 4n 0 4.05n {vdd})
vpd   pd_src  0 pwl(0 0 106.5n 0 106.55n {vdd} 136n {vdd} 136.05n 0)
ven   en_src  0 pwl(0 0 44n 0 44.05n {vdd} 100n {vdd} 100.05n 0 104n 0 104.05n {vdd})
vtx   tx_src  0 pwl(0 0 44n 0 44.05n {vdd} 80n {vdd} 80.05n 0)
rclk  clk_src clk_in 50
rrst  rst_src rst_in 50
rpd   pd_src  pd_in  50
ren   en_src  en_in  50
rtx   tx_src  tx_in  50
xbclk clk   clk_in vdd_clk 0 sg13g2_buf_2
xbrst rst_n rst_in vdd     0 sg13g2_buf_2
xbpd  pd    pd_in  vdd     0 sg13g2_buf_2
xben  en    en_in  vdd     0 sg13g2_buf_2
xbtx  tx    tx_in  vdd     0 sg13g2_buf_2

* SEQUENCER
xseq clk rst_n pd en tx tx_bias_q tx_on_q rx_bias_q rx_on_q bias_on_q vdd_seq 0 rostrx_seq_gates

* OUTPUT BUFFERS
* Each buffer drives 10 fF, an estimate of a level-shifter input and its wire.
xbtxb tx_bias tx_bias_q vdd 0 sg13g2_buf_4
xbtxo tx_on   tx_on_q   vdd 0 sg13g2_buf_4
xbrxb rx_bias rx_bias_q vdd 0 sg13g2_buf_4
xbrxo rx_on   rx_on_q   vdd 0 sg13g2_buf_4
xbbon bias_on bias_on_q vdd 0 sg13g2_buf_4
cltxb tx_bias 0 10f
cltxo tx_on   0 10f
clrxb rx_bias 0 10f
clrxo rx_on   0 10f
clbon bias_on 0 10f

.options method=gear reltol=1e-4
.csparam half={vdd/2}

.control
set num_threads=1
save v(clk) v(pd) v(xseq.flop_clk) v(xseq.wake_done) v(tx_bias_q) v(tx_on_q) v(rx_bias_q) v(rx_on_q)
save v(bias_on_q) i(vseq) i(vclkbuf)
tran 2p 158n

* MEASURES START AT ZERO
let first_edge_s = 0
let release_edge_s = 0
let wake_edge_s = 0
let change_edge_s = 0
let sleep_edge_s = 0
let pd_edge_s = 0
let pd_rise_s = 0
let state_release_s = 0
let pd_state_release_s = 0
let bias_on_rise_s = 0
let bias_on_fall_s = 0
let bias_on_again_s = 0
let tx_bias_rise_s = 0
let tx_on_rise_s = 0
let tx_bias_fall_s = 0
let tx_on_fall_s = 0
let rx_bias_rise_s = 0
let rx_on_rise_s = 0
let rx_bias_fall_s = 0
let rx_on_fall_s = 0
let rx_bias_pd_rise_s = 0
let rx_bias_pd_fall_s = 0
let rx_bias_again_s = 0
let rx_on_again_s = 0

* SAMPLING EDGES
* Rising edges of the buffered clock: the first of the run, the first after
* reset release, the one that samples the wake, the one that samples tx
* low, the one that samples en low and the first that finds pd low.
meas tran first_edge_s   when v(clk)=$&half rise=1
meas tran release_edge_s when v(clk)=$&half rise=1 td=4.5n
meas tran wake_edge_s    when v(clk)=$&half rise=1 td=44.5n
meas tran change_edge_s  when v(clk)=$&half rise=1 td=80.5n
meas tran sleep_edge_s   when v(clk)=$&half rise=1 td=100.5n
meas tran pd_edge_s      when v(clk)=$&half rise=1 td=136.5n

* WAKE COUNT
* The count's last flop releases the mode state one edge before the first
* edge that may raise a reference.
meas tran state_release_s    when v(xseq.wake_done)=$&half rise=1
meas tran pd_state_release_s when v(xseq.wake_done)=$&half rise=2

* BIAS GENERATOR ENABLE
meas tran bias_on_rise_s  when v(bias_on_q)=$&half rise=1
meas tran bias_on_fall_s  when v(bias_on_q)=$&half fall=1
meas tran bias_on_again_s when v(bias_on_q)=$&half rise=2

* SEQUENCER OUTPUT EDGES
meas tran tx_bias_rise_s when v(tx_bias_q)=$&half rise=1
meas tran tx_on_rise_s   when v(tx_on_q)=$&half   rise=1
meas tran tx_bias_fall_s when v(tx_bias_q)=$&half fall=1
meas tran tx_on_fall_s   when v(tx_on_q)=$&half   fall=1
meas tran rx_bias_rise_s when v(rx_bias_q)=$&half rise=1
meas tran rx_on_rise_s   when v(rx_on_q)=$&half   rise=1
meas tran rx_bias_fall_s when v(rx_bias_q)=$&half fall=1
meas tran rx_on_fall_s   when v(rx_on_q)=$&half   fall=1
meas tran rx_bias_pd_rise_s when v(rx_bias_q)=$&half rise=2
meas tran rx_bias_pd_fall_s when v(rx_bias_q)=$&half fall=2
meas tran rx_bias_again_s   when v(rx_bias_q)=$&half rise=3
meas tran rx_on_again_s     when v(rx_on_q)=$&half   rise=2

* POWER-DOWN
* pd's rise at the macro pin, the clock there at that instant, the held
* flop clock, and every line from pd's rise to the count's end.
meas tran pd_rise_s when v(pd)=$&half rise=1
meas tran clk_at_pd find v(clk) when v(pd)=$&half rise=1
meas tran flop_clk_pd_min min v(xseq.flop_clk) from=108n to=135n
meas tran tx_bias_pd_max max v(tx_bias_q) from=106.5n to=152n
meas tran tx_on_pd_max   max v(tx_on_q)   from=106.5n to=152n
meas tran rx_bias_pd_max max v(rx_bias_q) from=107.5n to=152n
meas tran rx_on_pd_max   max v(rx_on_q)   from=106.5n to=154n

* OUTPUTS HELD LOW THROUGH RESET, THE COUNT AND SLEEP
meas tran tx_bias_sleep_max max v(tx_bias_q) from=0 to=45n
meas tran tx_on_sleep_max   max v(tx_on_q)   from=0 to=45n
meas tran rx_bias_sleep_max max v(rx_bias_q) from=0 to=81n
meas tran rx_on_sleep_max   max v(rx_on_q)   from=0 to=81n

* CURRENTS
* Ten whole clock periods in sleep (en low, count ended), ten in TX
* (tx_on up) and ten in power-down (pd high).
meas tran seq_sleep_a      avg i(vseq)    from=22n to=42n
meas tran seq_tx_a         avg i(vseq)    from=55n to=75n
meas tran seq_powerdown_a  avg i(vseq)    from=110n to=130n
meas tran clock_sleep_a    avg i(vclkbuf) from=22n to=42n
meas tran clock_powerdown_a avg i(vclkbuf) from=110n to=130n

* EVERY MEASURE FOUND ITS EVENT
* A failed measure keeps the zero set before it.
let found = 0
let found = found + (first_edge_s gt 0)
let found = found + (release_edge_s gt 0)
let found = found + (wake_edge_s gt 0)
let found = found + (change_edge_s gt 0)
let found = found + (sleep_edge_s gt 0)
let found = found + (pd_edge_s gt 0)
let found = found + (pd_rise_s gt 0)
let found = found + (state_release_s gt 0)
let found = found + (pd_state_release_s gt 0)
let found = found + (bias_on_rise_s gt 0)
let found = found + (bias_on_fall_s gt 0)
let found = found + (bias_on_again_s gt 0)
let found = found + (tx_bias_rise_s gt 0)
let found = found + (tx_on_rise_s gt 0)
let found = found + (tx_bias_fall_s gt 0)
let found = found + (tx_on_fall_s gt 0)
let found = found + (rx_bias_rise_s gt 0)
let found = found + (rx_on_rise_s gt 0)
let found = found + (rx_bias_fall_s gt 0)
let found = found + (rx_on_fall_s gt 0)
let found = found + (rx_bias_pd_rise_s gt 0)
let found = found + (rx_bias_pd_fall_s gt 0)
let found = found + (rx_bias_again_s gt 0)
let found = found + (rx_on_again_s gt 0)
if found < 24
  echo "logic: only $&found of 24 edges found"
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
let pd_edge_ns      = pd_edge_s * 1e9
let state_release_ns = state_release_s * 1e9
let pd_state_release_ns = pd_state_release_s * 1e9
print release_edge_ns state_release_ns pd_edge_ns pd_state_release_ns
print wake_edge_ns change_edge_ns sleep_edge_ns
print tx_bias_rise_ns tx_on_rise_ns tx_bias_fall_ns tx_on_fall_ns
print rx_bias_rise_ns rx_on_rise_ns rx_bias_fall_ns rx_on_fall_ns

* SEQUENCE AGAINST THE RTL
* Each edge must follow its expected clock edge by less than one period.
* bias_on rises at the first edge. The count releases the state at the
* seventh edge after the one that starts it, after reset and after pd.
* Wake raises tx_bias at edge k and tx_on at k+1. TX to RX drops tx_on and
* tx_bias at k and raises rx_bias at k+1 and rx_on at k+2. en low drops
* rx_bias and rx_on at k. After pd, bias_on rises at the first edge and
* rx_bias and rx_on at the eighth and ninth.
let period = 2e-9
let first_to_bias_on  = (bias_on_rise_s - first_edge_s) / period
let wake_to_tx_bias   = (tx_bias_rise_s - wake_edge_s) / period
let wake_to_tx_on     = (tx_on_rise_s - wake_edge_s) / period
let change_to_tx_bias = (tx_bias_fall_s - change_edge_s) / period
let change_to_tx_on   = (tx_on_fall_s - change_edge_s) / period
let change_to_rx_bias = (rx_bias_rise_s - change_edge_s) / period
let change_to_rx_on   = (rx_on_rise_s - change_edge_s) / period
let sleep_to_rx_bias  = (rx_bias_fall_s - sleep_edge_s) / period
let sleep_to_rx_on    = (rx_on_fall_s - sleep_edge_s) / period
let release_to_state  = (state_release_s - release_edge_s) / period
let pd_to_state       = (pd_state_release_s - pd_edge_s) / period
let pd_to_bias_on     = (bias_on_again_s - pd_edge_s) / period
let pd_to_rx_bias     = (rx_bias_again_s - pd_edge_s) / period
let pd_to_rx_on       = (rx_on_again_s - pd_edge_s) / period
let sequence_errors = 0
let sequence_errors = sequence_errors + (floor(first_to_bias_on) ne 0)
let sequence_errors = sequence_errors + (floor(release_to_state) ne 7)
let sequence_errors = sequence_errors + (floor(wake_to_tx_bias) ne 0)
let sequence_errors = sequence_errors + (floor(wake_to_tx_on) ne 1)
let sequence_errors = sequence_errors + (floor(change_to_tx_bias) ne 0)
let sequence_errors = sequence_errors + (floor(change_to_tx_on) ne 0)
let sequence_errors = sequence_errors + (floor(change_to_rx_bias) ne 1)
let sequence_errors = sequence_errors + (floor(change_to_rx_on) ne 2)
let sequence_errors = sequence_errors + (floor(sleep_to_rx_bias) ne 0)
let sequence_errors = sequence_errors + (floor(sleep_to_rx_on) ne 0)
let sequence_errors = sequence_errors + (floor(pd_to_state) ne 7)
let sequence_errors = sequence_errors + (floor(pd_to_bias_on) ne 0)
let sequence_errors = sequence_errors + (floor(pd_to_rx_bias) ne 8)
let sequence_errors = sequence_errors + (floor(pd_to_rx_on) ne 9)
let sequence_errors = sequence_errors + (tx_bias_sleep_max gt half)
let sequence_errors = sequence_errors + (tx_on_sleep_max gt half)
let sequence_errors = sequence_errors + (rx_bias_sleep_max gt half)
let sequence_errors = sequence_errors + (rx_on_sleep_max gt half)
let clock_to_output_ns = (tx_bias_rise_s - wake_edge_s) * 1e9
print clock_to_output_ns sequence_errors

* POWER-DOWN CHECKS
* pd must rise with clk low and RX_REF up, clear rx_bias and bias_on at
* once, hold the flops' clock high and let no line up until the count
* ends. A line that crosses a quarter of the supply is counted.
let quarter = half / 2
let pd_errors = 0
let pd_errors = pd_errors + (clk_at_pd gt quarter)
let pd_errors = pd_errors + (rx_bias_pd_rise_s gt pd_rise_s)
let pd_errors = pd_errors + (flop_clk_pd_min lt 2*half - quarter)
let pd_errors = pd_errors + (tx_bias_pd_max gt quarter)
let pd_errors = pd_errors + (tx_on_pd_max gt quarter)
let pd_errors = pd_errors + (rx_bias_pd_max gt quarter)
let pd_errors = pd_errors + (rx_on_pd_max gt quarter)
let pd_to_rx_bias_clear_ns = (rx_bias_pd_fall_s - pd_rise_s) * 1e9
let pd_to_bias_on_clear_ns = (bias_on_fall_s - pd_rise_s) * 1e9
let pd_errors = pd_errors + (pd_to_rx_bias_clear_ns gt 1) + (pd_to_bias_on_clear_ns gt 1)
let rx_on_pd_max_mv = rx_on_pd_max * 1e3
print pd_to_rx_bias_clear_ns pd_to_bias_on_clear_ns rx_on_pd_max_mv pd_errors

* SUPPLY CURRENT
* The sequencer's own vdd current, without the input and output buffers.
* The clock buffer's current, which charges the clock pins, is printed
* beside it.
let logic_sleep_current_ua     = -seq_sleep_a * 1e6
let logic_tx_current_ua        = -seq_tx_a * 1e6
let logic_powerdown_current_ua = -seq_powerdown_a * 1e6
let logic_clock_buffer_sleep_current_ua     = -clock_sleep_a * 1e6
let logic_clock_buffer_powerdown_current_ua = -clock_powerdown_a * 1e6
print logic_sleep_current_ua logic_tx_current_ua logic_powerdown_current_ua
print logic_clock_buffer_sleep_current_ua logic_clock_buffer_powerdown_current_ua
.endc

.end
