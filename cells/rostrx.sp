.subckt rostrx com_p com_n ant_p ant_n vcc vddh vss iref tx_bias tx_on rx_bias rx_on bias_on

* CONTROL BUFFERS
* Kit buffers take the sequencer's outputs at the macro edge.
xbtxb txb_l tx_bias vcc vss sg13g2_buf_4   ; x4 for the shifter's 16 um input pair and its wire
xbtxo txo_l tx_on vcc vss sg13g2_buf_4   ; as xbtxb
xbrxb rxb_l rx_bias vcc vss sg13g2_buf_4   ; as xbtxb
xbrxo rxo_l rx_on vcc vss sg13g2_buf_4   ; as xbtxb
xbbon bon_l bias_on vcc vss sg13g2_buf_4   ; as xbtxb

* LEVEL SHIFTERS
xstxb txb_l txb_h txb_hn vcc vddh vss rostrx_shift
xstxo txo_l txo_h txo_hn vcc vddh vss rostrx_shift
xsrxb rxb_l rxb_h rxb_hn vcc vddh vss rostrx_shift
xsrxo rxo_l rxo_h rxo_hn vcc vddh vss rostrx_shift
xsbon bon_l bon_h bon_hn vcc vddh vss rostrx_shift

* BIAS AND LINE DRIVERS
* The reference follower gates (ftx, frx) join G here. They are separate
* pins of the bias cell only so that its loop can be broken in biasloop.
xbias iref txb_h txb_hn rxb_h rxb_hn bon_h bon_hn gtx gtx grx grx vcc vddh vss rostrx_bias
xdtx gtx btx txo_hn vddh vss rostrx_linedrv
xdrx grx brx rxo_hn vddh vss rostrx_linedrv

* CORE
xcore com_c_p com_c_n mid_p mid_n ant_c_p ant_c_n btx brx vss rostrx_core

* TANKS
* Centre-tapped, Q 12, outside the drawn core.
xlcom com_c_p com_c_n tcom ind_ct l=188p   ; with Cs and the com load, matches com to 100 ohm across the band in both modes
xlmid mid_p mid_n tmid ind_ct l=100p       ; resonates mid between its TX and RX loads, 27 and 30 GHz
xlant ant_c_p ant_c_n tant ind_ct l=74p    ; first of the two ant resonators, with xrant

* TAP FEEDS
* Each tap has its own damped decoupling and reaches vcc through its own
* rppd. Tied straight to one vcc node, the three taps coupled the tanks'
* common modes and the chain oscillated near 39 GHz in common mode.
xdcom tcom dcom cap_cmim w=36u l=36u       ; 2 pF
xrdcom dcom vss vss rppd w=28.4u l=0.5u    ; 7 ohm, about sqrt(100 pH / 2 pF), damps the feed resonance
xdmid tmid dmid cap_cmim w=36u l=36u   ; as at com
xrdmid dmid vss vss rppd w=28.4u l=0.5u
xdant tant dant cap_cmim w=36u l=36u   ; as at com
xrdant dant vss vss rppd w=28.4u l=0.5u
* The com and mid feeds stay at 5 ohm. Fed through 120 and 50 ohm (from the
* ant tap) they held every pair under 1.4 V up to 0 dBm at ant in RX, but the
* RX line then settled 2 ns later and TX to RX took 10.6 ns at slow_cold
* (Design notes, Strong RX input).
xrfcom tcom vcc vss rppd w=39.73u l=0.5u   ; 5 ohm isolates the taps, 10 mV at the 2 mA of stage 1 in RX
xrfmid tmid vcc vss rppd w=39.73u l=0.5u   ; 5 ohm, 50 mV at the 10 mA of stage 2 in RX
xrfant tant vcc vss rppd w=19.87u l=0.5u   ; 10 ohm, 200 mV at 20 mA, lowers stage 2's collector-emitter voltage

* PORT MATCH
xcscom_p com_p com_c_p cap_cmim w=7.86u l=7.86u   ; 94 fF, a low transformation ratio keeps the match wide
xcscom_n com_n com_c_n cap_cmim w=7.86u l=7.86u
xcsant_p ant_p ant_c_p cap_cmim w=8.3u l=8.3u       ; 105 fF, couples the two ant resonators
xcsant_n ant_n ant_c_n cap_cmim w=8.3u l=8.3u
* One resonator at ant could not cover both modes over the corners in the
* trials (rx_s22 -6.9 dB at slow_hot, Design notes, Return loss over the
* corners), so a second one on the port side widens the match. Its tap ties
* the ant pins to vss at DC.
xlantp ant_p ant_n vss ind_ct l=253p   ; Q 12 as the tanks, resonates the port side with Cs

* PORT LOADING
* The MIM capacitors move by 10% between corners and the inductors do not,
* so each port's resonance moves across the band. A resistance across each
* node lowers the Q of its match so that it covers 26.5 to 29.5 GHz at every
* corner. At com it joins xrcom in the core, about 450 ohm in all, and its
* halves meet on a capacitor to vss, because across com alone it took TX
* common-mode K near 44 GHz from 1.52 to 1.50 at fast_cold.
xrcoml_p com_c_p ccoml vss rppd w=1u l=1.157u   ; 368 ohm, 735 ohm across com
xrcoml_n ccoml com_c_n vss rppd w=1u l=1.157u
xccoml ccoml vss cap_cmim w=14.09u l=14.09u     ; 300 fF
xrant ant_c_p ant_c_n vss rppd w=1u l=4.398u    ; 1.2 kohm, lowers the RX input's real part toward the TX output's

* ESTIMATED WIRE LOADS
* Control routing from the buffers across the bias block, and the G and line
* runs to the core.
xwtxb txb_h vss cparasitic c=10f
xwtxbn txb_hn vss cparasitic c=10f
xwrxb rxb_h vss cparasitic c=10f
xwrxbn rxb_hn vss cparasitic c=10f
xwbon bon_h vss cparasitic c=10f
xwbonn bon_hn vss cparasitic c=10f
xwtxo txo_hn vss cparasitic c=10f
xwrxo rxo_hn vss cparasitic c=10f
xwgtx gtx vss cparasitic c=5f
xwgrx grx vss cparasitic c=5f
xwbtx btx vss cparasitic c=20f
xwbrx brx vss cparasitic c=20f
.ends rostrx
