rostrx sequencer RTL in d_cosim, driven through kit buffers

* SUPPLY
vsupply vdd 0 {vdd}

* CLOCK AND CONTROLS
* 500 MHz clock with 50 ps edges, rising at 1 ns + 2 ns k. Controls change
* on the falling clock edges, as from a beamformer flop, except the rise of
* pd, and each source drives its buffer through 50 ohm.
* - Reset is released at 4 ns, so the wake count runs from the 5 ns edge to
*   the 21 ns edge.
* - en and tx rise at 24 ns, tx falls at 50 ns, en falls at 70 ns and
*   rises at 74 ns with tx low.
* - pd rises at 76.5 ns, with clk low and RX_REF up, and falls at 80 ns, so
*   the count runs from the 81 ns edge to the 97 ns edge.
vclk  clk_src  0 pulse(0 {vdd} 1n 50p 50p 0.95n 2n)
vrst  rst_src  0 pwl(0 0 4n 0 4.05n {vdd})
vpd   pd_src   0 pwl(0 0 76.5n 0 76.55n {vdd} 80n {vdd} 80.05n 0)
ven   en_src   0 pwl(0 0 24n 0 24.05n {vdd} 70n {vdd} 70.05n 0 74n 0 74.05n {vdd})
vtx   tx_src   0 pwl(0 0 24n 0 24.05n {vdd} 50n {vdd} 50.05n 0)
rclk  clk_src  clk_in  50
rrst  rst_src  rst_in  50
rpd   pd_src   pd_in   50
ren   en_src   en_in   50
rtx   tx_src   tx_in   50
xbclk clk   clk_in  vdd 0 sg13g2_buf_2
xbrst rst_n rst_in  vdd 0 sg13g2_buf_2
xbpd  pd    pd_in   vdd 0 sg13g2_buf_2
xben  en    en_in   vdd 0 sg13g2_buf_2
xbtx  tx    tx_in   vdd 0 sg13g2_buf_2

* SEQUENCER
* Inputs are sampled at half the supply, as Liberty times them. The
* cosim delay plus half the output ramp equals the slow Liberty
* clock-to-output of sg13g2_dfrbp_1 (sg13g2_stdcell_slow_1p08V_125C,
* pin Q, related pin CLK, at input transition 0.3294 ns and load
* 0.0648 pF): cell_rise 0.697 ns, cell_fall 0.638 ns. The ramps are the
* rise_transition 0.418 ns and fall_transition 0.334 ns of the same
* entry, stretched from 20-80 % to full swing (0.697 ns and 0.557 ns).
* A delay of 0.36 ns then gives 0.708 ns rising and 0.638 ns falling.
ain  [clk rst_n pd en tx] [clk_d rst_d pd_d en_d tx_d] sample_half
.model sample_half adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p)
aseq [clk_d rst_d pd_d en_d tx_d] [tx_bias_d tx_on_d rx_bias_d rx_on_d bias_on_d] sequencer
.model sequencer d_cosim simulation="$ROOT/build/cosim/rostrx_seq_cosim.so" delay=0.36n
aout [tx_bias_d tx_on_d rx_bias_d rx_on_d bias_on_d] [tx_bias_q tx_on_q rx_bias_q rx_on_q bias_on_q] flop_output
.model flop_output dac_bridge(out_low=0 out_high={vdd} t_rise=0.697n t_fall=0.557n input_load=1f)

* OUTPUT BUFFERS
* Each buffer drives 10 fF, an estimate of a level-shifter input and its wire.
xbtxb  tx_bias tx_bias_q vdd 0 sg13g2_buf_4
xbtxo  tx_on   tx_on_q   vdd 0 sg13g2_buf_4
xbrxb  rx_bias rx_bias_q vdd 0 sg13g2_buf_4
xbrxo  rx_on   rx_on_q   vdd 0 sg13g2_buf_4
xbbon  bias_on bias_on_q vdd 0 sg13g2_buf_4
cltxb  tx_bias 0 10f
cltxo  tx_on   0 10f
clrxb  rx_bias 0 10f
clrxo  rx_on   0 10f
clbon  bias_on 0 10f

.csparam half={vdd/2}

.control
save v(clk) v(pd) v(tx_bias) v(tx_on) v(rx_bias) v(rx_on) v(bias_on) v(tx_bias_q)
tran 2p 102n

* EDGES AT THE BUFFER OUTPUTS
meas tran tx_bias_rise_s when v(tx_bias)=$&half rise=1
meas tran tx_on_rise_s   when v(tx_on)=$&half   rise=1
meas tran tx_bias_fall_s when v(tx_bias)=$&half fall=1
meas tran tx_on_fall_s   when v(tx_on)=$&half   fall=1
meas tran rx_bias_rise_s when v(rx_bias)=$&half rise=1
meas tran rx_on_rise_s   when v(rx_on)=$&half   rise=1
meas tran rx_bias_fall_s when v(rx_bias)=$&half fall=1
meas tran rx_on_fall_s   when v(rx_on)=$&half   fall=1

* SAMPLING EDGES OF THE CLOCK BUFFER
* en and tx change at 24 ns, tx falls at 50 ns, en at 70 ns and pd at
* 80 ns.
meas tran wake_edge_s  when v(clk)=$&half rise=1 td=24.5n
meas tran change_edge_s when v(clk)=$&half rise=1 td=50.5n
meas tran sleep_edge_s when v(clk)=$&half rise=1 td=70.5n
meas tran pd_edge_s    when v(clk)=$&half rise=1 td=80.5n

* POWER-DOWN
* pd's rise at the RTL's pin, the clear of rx_bias and bias_on, the lines
* until the count ends, and the edges after it.
meas tran pd_rise_s when v(pd)=$&half rise=1
meas tran clk_at_pd find v(clk) when v(pd)=$&half rise=1
meas tran rx_bias_pd_fall_s when v(rx_bias)=$&half fall=2
meas tran bias_on_fall_s when v(bias_on)=$&half fall=1
meas tran bias_on_again_s when v(bias_on)=$&half rise=2
meas tran rx_bias_again_s when v(rx_bias)=$&half rise=3
meas tran rx_on_again_s   when v(rx_on)=$&half rise=2
meas tran rx_on_pd_max max v(rx_on) from=76.5n to=98n
meas tran tx_bias_count_max max v(tx_bias) from=0 to=25n

let tx_bias_rise_ns = tx_bias_rise_s * 1e9
let tx_on_rise_ns   = tx_on_rise_s * 1e9
let tx_bias_fall_ns = tx_bias_fall_s * 1e9
let tx_on_fall_ns   = tx_on_fall_s * 1e9
let rx_bias_rise_ns = rx_bias_rise_s * 1e9
let rx_on_rise_ns   = rx_on_rise_s * 1e9
let rx_bias_fall_ns = rx_bias_fall_s * 1e9
let rx_on_fall_ns   = rx_on_fall_s * 1e9
let wake_clock_to_bias_ns = (tx_bias_rise_s - wake_edge_s) * 1e9
let wake_bias_to_line_ns  = (tx_on_rise_s - tx_bias_rise_s) * 1e9
let change_clock_to_fall_ns = (tx_on_fall_s - change_edge_s) * 1e9
let break_ns = (rx_on_rise_s - tx_on_fall_s) * 1e9
let sleep_clock_to_fall_ns = (rx_on_fall_s - sleep_edge_s) * 1e9
print tx_bias_rise_ns tx_on_rise_ns tx_bias_fall_ns tx_on_fall_ns
print rx_bias_rise_ns rx_on_rise_ns rx_bias_fall_ns rx_on_fall_ns
print wake_clock_to_bias_ns wake_bias_to_line_ns change_clock_to_fall_ns
print break_ns sleep_clock_to_fall_ns

* POWER-DOWN AND THE COUNT
* Edges from the first that finds pd low: bias_on at 0, rx_bias at 8 and
* rx_on at 9. pd must rise with clk low, and clear rx_bias and bias_on
* within a nanosecond.
let period = 2e-9
let pd_to_bias_on_edges = floor((bias_on_again_s - pd_edge_s) / period)
let pd_to_rx_bias_edges = floor((rx_bias_again_s - pd_edge_s) / period)
let pd_to_rx_on_edges   = floor((rx_on_again_s - pd_edge_s) / period)
let pd_to_rx_bias_clear_ns = (rx_bias_pd_fall_s - pd_rise_s) * 1e9
let pd_to_bias_on_clear_ns = (bias_on_fall_s - pd_rise_s) * 1e9
let quarter = half / 2
let pd_errors = (pd_to_bias_on_edges ne 0) + (pd_to_rx_bias_edges ne 8) + (pd_to_rx_on_edges ne 9)
let pd_errors = pd_errors + (clk_at_pd gt quarter) + (rx_on_pd_max gt quarter)
let pd_errors = pd_errors + (tx_bias_count_max gt quarter)
let pd_errors = pd_errors + (pd_to_rx_bias_clear_ns gt 1) + (pd_to_bias_on_clear_ns gt 1)
print pd_to_bias_on_edges pd_to_rx_bias_edges pd_to_rx_on_edges
print pd_to_rx_bias_clear_ns pd_to_bias_on_clear_ns pd_errors
.endc

.end
