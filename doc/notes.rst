Design notes
============

Failures met while building the chain, each with its cause and fix, and the
recorded attempts at targets that were missed. Figures are from schematic
runs at tt unless a corner or the extraction is named. "sim X" is
`signoff sim signoff/rostrx.toml X` at the corner named.

Signal path
-----------

Common-mode ring near 10 GHz
   With each tap fed through 100 pH and decoupled by a bare 2 pF, the feed
   and the capacitor formed a resonance with a Q of about 35. Common-mode K
   fell to -0.45 (sim sparam) and the ring grew instead of decaying (sim
   cmkick). A 7 ohm rppd (about the square root of 100 pH over 2 pF) now
   sits in series with each tap capacitor.

Common-mode oscillation near 39 GHz through a shared tap node
   In the first top cell the three taps were tied straight to the vcc pin,
   which reached the supply through 100 pH. The shared node coupled the
   tanks' common modes, and the chain had common-mode K of 0.46 in TX and
   0.69 in RX between 34 and 46 GHz (sim sparam). Each tap now keeps its own
   damped decoupling and reaches vcc through its own 5 ohm rppd. K rose to
   3.0 in TX at tt and 1.9 at fast_cold (sim sparam). The rppd drops 50 mV
   at the 10 mA of stage 2. We chose a resistor over a rail inductance
   because its isolation does not depend on how the rail is drawn.

Return loss of the shared com match
   The com node is the TX input (about 2.6 kohm) and the RX output (about
   1.2 kohm), and a plain LC match cannot serve both. TX S11 was -6 dB (sim
   sparam). A 1.16 kohm rppd across com in the core sets one impedance for
   both modes and brought the worst in-band S11 to -11.4 dB with no visible
   cost in noise figure.

Return loss over the corners
   The cap corners move every MIM capacitor, and with them the coupling
   capacitors and the port capacitors, by 10%, while the tank inductors stay.
   Each port's resonance therefore moved across the band, upward at
   fast_cold and downward at the slow corners, and the worst in-band return
   loss was -6.7 dB (com in RX at fast_cold), -7.8 dB (ant in RX at
   slow_cold) and -8.8 dB (com in TX at fast_cold) on the extraction (sim
   sparam). Seen from the tank, com is about 2 to 3.7 kohm differential in TX
   and 1.2 kohm in RX, and ant about 130 ohm in TX and 370 ohm in RX, each
   with its own capacitance of 20 fF (com) and 70 to 95 fF (ant).

   We took each port's node admittance from the sparam runs, with the tank,
   the port capacitors and the com load removed, and fitted the match
   networks to it in a scratch script. Every sim sparam figure below came
   within 0.1 dB of that fit. A resistance across com costs gain in both
   modes but no noise figure, because the RX gain sits ahead of it. A
   resistance across
   ant costs TX output power and RX noise figure, and the compression bench
   charged it at about 1.5 times the small-signal estimate. Attempts, all on
   the extraction (sim sparam at the four corners unless named):

   - Loading across both nodes. 735 ohm across com outside the core
     (450 ohm with xrcom), Lcom 188 pH and 94 fF port capacitors; 1.2 kohm
     across ant, Lant 89 pH and 202 fF. Every row met, the worst being
     -10.84 dB (RX ant at slow_hot). TX gain fell to 23.4 dB and RX gain to
     19.5 dB at slow_hot. TX common-mode K at fast_cold fell to 1.497 near
     44 GHz. With the com resistor split in two halves that meet on 300 fF to
     vss, K was 1.63. OP1dB was 3.54, 1.13, 1.75 and 1.08 dBm at tt,
     slow_hot, slow_cold and fast_cold, and stage 2's peak Vce 1.349 V at
     fast_cold (sim compression), and NF 4.37 dB at slow_hot (sim noise).
   - The same at com, with ant on the former 250 fF, Lant 91 pH and 1 kohm,
     to keep stage 2's load line. Worst -10.75 dB, and OP1dB 1.29 dBm at
     slow_hot and 0.87 dBm at fast_cold (sim compression). At fast_cold alone
     the 1 kohm with Lant 96 pH gave 1.04 dBm, Lant 91 pH alone 1.64 dBm and
     the com change alone 1.85 dBm, so the ant resistor costs most. Lant
     90 pH, 235 fF and 1.2 kohm gave -10.52 dB, and 1.28 and 1.00 dBm at
     slow_hot and fast_cold. We kept
     the first ant network, which balances slow_hot against fast_cold.
   - The first circuit after the swing limits (120 ohm com and 60 ohm mid tap
     feeds). RX ant fell to -6.85 dB at slow_hot and sat at -10.35 dB at tt.
     At slow_hot stage 2's RX pair sits near 0.3 V, and ant in RX became
     about 150 ohm and 131 fF against 330 to 400 ohm and 76 to 96 fF at the
     other corners. The fit showed that one resonator at ant reaches
     -9.7 dB at best even with 500 ohm across it. OP1dB at fast_cold was
     unchanged at 1.08 dBm (sim compression at fast_cold).
   - A second resonator at ant, on the port side. A 244 pH centre-tapped
     inductor of Q 12 across the ant pins, its tap on vss, couples through
     112 fF to the ant tank, now 73 pH, with the 1.2 kohm kept. Every row met,
     the worst being -10.15 dB (ant at fast_cold in both modes). The added
     inductor also shorts the ant pins' common mode, and K rose to 3.8 or
     more. The costs are a fourth inductor's area, OP1dB at fast_cold down
     from 1.08 to 0.48 dBm (sim compression), and NF at slow_hot up from
     4.62 to 4.91 dB (sim noise), because the inductor's loss comes ahead of
     the RX gain.

   The match above was tuned on the circuit with the swing-limit feeds,
   which were not kept (TX to RX too slow at slow_cold with the feeds,
   below). Back on the 5 ohm feeds, RX ant reached -9.47 dB at slow_cold.
   Single steps of Lant (72, 76 pH), the port-side inductor (240, 266 pH),
   the ant port capacitors (8.45, 8.85 um) and the ant resistor (1.0 and
   1.2 kohm) each missed somewhere, the best -9.92 dB with the smaller
   capacitors; 8.3 um capacitors (105 fF) with the 253 pH inductor met every
   row at every corner (sim sparam at the four corners, extraction). That
   circuit, on the extraction, with each figure from `signoff sim
   signoff/rostrx.toml BENCH --corner C`:

   .. list-table::
      :header-rows: 1

      * - Figure
        - tt
        - slow_hot
        - slow_cold
        - fast_cold
        - Bench
      * - TX com return loss, dB
        - -12.98
        - -10.81
        - -11.19
        - -16.53
        - sparam
      * - TX ant return loss, dB
        - -14.87
        - -17.92
        - -20.71
        - -10.47
        - sparam
      * - RX com return loss, dB
        - -19.17
        - -14.35
        - -14.50
        - -14.38
        - sparam
      * - RX ant return loss, dB
        - -12.13
        - -10.66
        - -10.29
        - -10.57
        - sparam
      * - TX gain, dB
        - 25.88
        - 21.74
        - 24.60
        - 28.60
        - sparam
      * - RX gain, dB
        - 19.98
        - 18.47
        - 19.37
        - 20.15
        - sparam
      * - TX K, least of dd and cc
        - 2.69
        - 2.77
        - 2.83
        - 2.74
        - sparam
      * - RX K
        - 2.64
        - 2.71
        - 2.78
        - 2.67
        - sparam
      * - RX noise figure, dB
        - 4.16
        - 4.71
        - 3.55
        - 3.67
        - noise
      * - TX OP1dB, dBm
        - 2.94
        - 0.97
        - 0.99
        - 1.02
        - compression
      * - stage 2 peak Vce up to 3 dB of compression, V
        - 1.279
        - 1.074
        - 1.144
        - 1.380
        - compression
      * - stage 2 peak Vce into VSWR 2, 1 dB drive, V
        - 1.261
        - 1.164
        - 1.182
        - 1.360
        - loadpull
      * - the same, 3 dB drive (stretch), V
        - 1.428
        - 1.215
        - 1.265
        - 1.519
        - loadpull
      * - common-mode ring decay, dB
        - 98.5
        - 98.4
        - 98.4
        - 98.5
        - cmkick

   The +2 dBm OP1dB margin is missed at slow_hot, slow_cold and fast_cold,
   and the 0 dBm row holds by 0.97 dB at slow_hot. The smaller ant
   capacitors raised stage 2's peak at fast_cold from 1.343 to 1.380 V, 20 mV
   under its row. The crossed corners were not run again after this change.
   The compression figures in this table are from the 1 dB/ns ramp. With
   the 2 dB/ns ramp OP1dB is 2.93, 0.97, 0.98 and 1.01 dBm and stage 2's
   peak 1.279, 1.073, 1.143 and 1.380 V (compression in the CI run on
   77e4d31).

RX overdrive at ant
   A strong RX tone saturates stage 2's RX pair. The saturated pair clamps
   the low side of the mid swing, and the tank then carries the high side to
   about twice its tap voltage. With 5 ohm feeds at com and mid and a tone
   ramped to 0 dBm at ant, stage 1's idle TX pair (collectors on mid) reached
   2.08 V, stage 2's RX pair 2.03 V and stage 1's RX pair (on com) 1.55 V at
   tt (sim rx_overdrive, extraction). The row was crossed near -19 dBm.
   Largest peak Vce at tt and fast_cold (sim rx_overdrive, extraction):

   - mid fed from vcc through 40 ohm, com through 250 ohm, to 0 dBm: 1.41
     and 1.54 V, with mid still over the limit at fast_cold.
   - mid 60 ohm, com 250 ohm, to 0 dBm, at fast_cold only: 1.46 V. mid
     held (1.32 V), and stage 2's idle TX pair, whose collectors are on
     ant, was the highest.
   - mid 60 ohm, com 5 ohm, to -10 dBm: 1.47 and 1.65 V, on com.
   - mid 60 ohm, com 120 ohm, to -10 dBm: 1.271 and 1.356 V, on stage 2's
     idle TX pair in both. A declared maximum of -10 dBm would have held.
   - mid fed from the ant tap through 50 ohm, com 120 ohm, to 0 dBm:
     1.288 and 1.368 V, with 1.232 V at slow_hot and 1.249 V at
     slow_cold. Not kept, because of TX to RX (below).

   ant carries no current in RX, so stage 2's idle TX pair sat at vcc with
   its emitter at vss, and only the swing at ant added to it. With mid fed
   from vcc it crossed 1.4 V near -5 dBm at fast_cold. Fed from the ant tap,
   mid's RX current (10 mA at tt) lowers ant by about 100 mV in RX, which
   held every pair under 1.4 V to 0 dBm. In TX the same feed adds stage 1's
   4 mA to the ant feed, about 40 mV.

   The costs of that circuit, against the one with 5 ohm feeds (sim
   sparam, noise and compression on the extraction): the mid feed follows the PTAT current,
   so at slow_hot it leaves stage 2's RX pair at about 0.3 V. RX gain fell
   from 22.0 to 17.0 dB there and the noise figure rose from 3.85 to
   4.10 dB. OP1dB at slow_hot fell from 1.50 to 1.05 dBm. The feed
   resistance also damps the tanks' common mode, and the least K rose from
   1.52 to 2.37 at fast_cold. RX gain recovers within 1 dB 1.61 ns after a
   0 dBm tone ends at fast_cold and 0.25 ns at tt.

   The fourth attempt left the taps alone and clamped mid with a trial cell
   that is not in the tree. Each mid node had a diode-connected Nx = 8
   device into a node vcl, which a flipped follower held one Vbe below a
   reference. The clamps stayed off
   at small signals and sank the tank's current once a node passed about
   1.37 V. The reference was 1.27 Vbe plus a PTAT drop, fed from a copy of
   the RX line's current, so the clamp ran in RX only and drew nothing in
   TX or sleep. Scratch runs at tt with a fixed voltage in place of the
   follower showed the window: vcl at 0.40 V held mid at 1.314 V with
   0.21 mA of idle clamp current and 2.6 dB less RX gain, and 0.50 V let it
   reach 1.411 V. Peak clamp current was 6.8 mA a side at -10 dBm
   (slow_cold).

   Steps on the way, largest peak at -10 dBm (sim rx_overdrive on the
   extraction, scratch copies of the cell):

   - vcl as a plain PTAT drop: 1.388 V at tt, but 1.447 V at slow_hot and
     1.491 V at fast_cold. vcl rose 1.75 mV/K, about twice what the clamp's
     Vbe at 10 mA falls, and the degenerated sink saturated at 0.37 V.
   - Reference with a 1.27 Vbe multiplier (vcl up 0.7 mV/K) and an
     undegenerated Nx = 16 sink: 1.370, 1.377, 1.400 and 1.383 V at tt,
     slow_hot, slow_cold and fast_cold.
   - A weaker pull-down at the sink's base for tighter regulation: vcl rang
     near 2 GHz and still moved 30 mV peak to peak 7 ns after the tone at
     slow_cold. Six times the follower current held vcl within 3 mV on
     average, and 300 ohm with 1 pF at the sink's base damped the ringing.
   - A copy of one Nx = 1 device with 84 mV across its resistor: every
     corner held (1.360 to 1.387 V), but over 20 mismatch samples at
     fast_cold RX gain fell to 7.8 dB, because the RX line sat 14 mV low
     and took vcl 30 mV down with it (sim sparam). The copy then ran on
     four Nx = 4 units at 1/40 of the pairs' density with 155 mV across
     its resistor, which gave 9.97 dB in that sample.
   - 20 kohm from the reference to vcc, so that the threshold rises with
     vcc and mid's tap: that sample reached 13.2 dB and every corner held
     (1.360 to 1.376 V), but the resistor fed the reference from vcc in TX
     and sleep and biased the clamps in TX (TX gain 0.33 dB lower at tt).

   The last circuit of the attempt, at -10 dBm (sim rx_overdrive on the
   extraction):

   .. list-table::
      :header-rows: 1

      * - Corner
        - Every pair, peak Vce
        - RX gain within 1 dB after the tone
      * - tt
        - 1.361 V
        - 0.25 ns
      * - slow_hot
        - 1.367 V
        - 0.29 ns
      * - slow_cold
        - 1.384 V
        - 0.29 ns
      * - fast_cold
        - 1.348 V
        - 0.18 ns

   Stage 1's idle TX pair was still the highest at every corner, with stage
   2's idle TX pair on ant 2 mV under it at fast_cold. The clamp's costs,
   against the tree without it: the clamps' capacitance on mid lowered TX
   gain from 25.9 to 24.2 dB at tt and from 21.7 to 20.1 dB at slow_hot,
   and RX gain from 20.0 to 18.9 dB at tt and from 18.5 to 17.0 dB at
   slow_hot (sim sparam). The worst RX gain over the 20 mismatch samples
   at tt fell from 17.9 to 15.7 dB. At fast_cold the clamps idled closest
   to their threshold, since vcc is high there, and RX gain was 17.3 dB
   with 9.97 dB in the worst sample. The return loss rows still held, TX
   S22 at fast_cold by 0.14 dB where it holds by 0.5 dB without the clamp. NF at slow_hot
   rose from 4.71 to 4.76 dB (sim noise). OP1dB fell from 0.97 to
   0.62 dBm at slow_hot and from 1.02 to 0.92 dBm at fast_cold, where
   stage 2's peak was 1.376 V against 1.380 V before (sim compression).
   Into VSWR 2, stage 2 reached 1.358 V at fast_cold up to the 1 dB drive
   (sim loadpull). At slow_cold TX to RX took 7.98 ns and the RX line
   settled in 7.51 ns, against 7.95 and 7.38 ns before (sim modes). At
   slow_hot TX to RX took 9.55 ns against 8.02 ns before, with the RX line
   settled in 8.28 ns, so the row held by 0.45 ns and the 8.5 ns margin
   was missed there. The cause was not separated. The copy's base
   capacitance on the RX line accounted for little of it, and a second
   follower from vcc that pulled vcl up as the RX line rose gave 9.63 ns.
   The common-mode decay was 98.3 dB at fast_cold (sim cmkick), TX power at
   tt 33.69 mW (sim power) and sleep current at 85 C 652.8 uA (sim sleep),
   as without the clamp. With the clamp in the model block as well, the
   model's TX gain error was 0.33 dB at tt and 0.51 dB at slow_hot (sim
   model).

   With the tone ramped to 0 dBm (a scratch copy of the bench with pmax at
   0), every pair stayed under 1.4 V up to -5.1 dBm at tt and -5.8 dBm at
   fast_cold. Beyond that stage 2's idle TX pair, whose collectors are on
   ant, was the highest (1.533 V at fast_cold at 0 dBm), while mid reached
   1.431 V. The 0 dBm aim needs a limit at ant as well, which was not
   tried. The slow corners were not run at 0 dBm.

   At -10 dBm the clamp also held at five of the six crossed corners
   (signoff sim corners/crossed.toml rx_overdrive, extraction): 1.393 V at
   x_slow_cold_high, the highest, where the slow devices meet the high
   vcc, and 1.317 to 1.367 V at x_fast_hot_low, x_slow_hot_fastrc,
   x_slow_cold_fastrc and x_fast_cold_slowrc. x_fast_hot_low_slowrc was
   not run.

   We did not keep the clamp. Its threshold sat only about 160 mV above
   mid's idle voltage at fast_cold, where vcc is highest, so the copy's
   mismatch moves the clamps into conduction at idle, and one of the 20
   samples at fast_cold had 9.97 dB of RX gain against the 12 dB row. The
   locked mismatch rows run at tt, where the worst sample had 15.7 dB, so
   CI would not have seen it. TX to RX at slow_hot also came within 0.45 ns
   of its row. The next things to try are a threshold that follows vcc in
   RX only, and the cause of the slower TX to RX at slow_hot. The tree keeps
   the 5 ohm feeds without a clamp, and the overdrive row stays open in
   signoff/pending.

TX to RX too slow at slow_cold with the feeds
   With the com and mid feeds, both mode changes slowed (sim modes on the
   extraction, against 10 ns):

   .. list-table::
      :header-rows: 1

      * - Corner
        - Sleep to TX
        - TX to RX
        - RX line within 3 mV
      * - tt
        - 4.88 ns (3.91 before)
        - 9.52 ns (7.30 before)
        - 9.03 ns
      * - slow_hot
        - 6.16 ns (4.48 before)
        - 8.52 ns (7.98 before)
        - 10.81 ns
      * - slow_cold
        - 5.59 ns
        - 10.48 ns, over the row
        - 9.36 ns
      * - fast_cold
        - 4.55 ns
        - 8.73 ns
        - 7.41 ns

   tx_to_rx fails at slow_cold. The cause was not separated. The RX line
   itself settles later than before (8.0 ns at slow_hot before), and the RX
   pairs now sit at 0.3 to 0.6 V collector to emitter, where their gain
   follows the line more closely. In scratch runs at slow_cold (sim modes),
   the com feed at 60 ohm gave 10.45 ns and the mid feed at 35 ohm 10.05 ns,
   so the mid feed weighs more but neither alone brings the row back.

   On the tree with the unit rows and the port match, a sweep of the feeds
   at slow_cold (sim modes, and sim rx_overdrive at fast_cold, extraction)
   gave:

   .. list-table::
      :header-rows: 1

      * - com, mid feed
        - RX line within 3 mV
        - TX to RX
        - every pair at -10 dBm, fast_cold
        - at 0 dBm, fast_cold
      * - 120 ohm, 50 ohm from the ant tap
        - 9.38 ns
        - 10.59 ns
        - not run
        - 1.382 V
      * - 120 ohm, 25 ohm from the ant tap
        - 8.84 ns
        - 9.84 ns
        - 1.511 V
        - 1.646 V
      * - 60 ohm, 35 ohm from the ant tap
        - 9.04 ns
        - 10.13 ns
        - 1.461 V
        - 1.565 V
      * - 60 ohm, 25 ohm from the ant tap
        - 8.82 ns
        - 9.80 ns
        - 1.538 V
        - 1.685 V
      * - 5 ohm, 5 ohm from vcc
        - 7.38 ns
        - 7.95 ns
        - 1.842 V
        - 2.195 V

   The RX line itself settles later as the mid feed grows, by 2 ns at 50 ohm,
   so the feed that holds the pairs under 1.4 V at -10 dBm leaves TX to RX
   over 10 ns at slow_cold. Once stage 2's RX pair saturates, the mid tank
   swings to about twice its tap voltage whatever the drive, so a smaller
   feed does not hold a lower maximum either. We kept the 5 ohm feeds, which
   keep every binding row, and the overdrive row stays open in
   signoff/pending with its figure. Every pair stays under 1.4 V up to
   -18.7 dBm at tt and -22.2 dBm at fast_cold, and the datasheet declares
   -22 dBm. A limit that does not lower the pairs' small-signal
   collector-emitter voltage (a clamp that acts only on the swing, or a
   regulated tap) is the next thing to try.

Load pull at ant
   Into VSWR 2 at ant, stage 2's TX pair swings further than into 100 ohm.
   With the feeds from vcc, the worst of the four phases up to 3 dB of
   compression into 100 ohm was 1.486 V at tt (200 ohm) and 1.528 V at
   fast_cold (80-j60 ohm), and up to the 1 dB drive 1.291 and 1.369 V (sim
   loadpull, extraction). With mid fed from the ant tap the 1 dB figures are
   1.236 and 1.334 V and the 3 dB figures 1.427 and 1.492 V, so the row
   covers VSWR 2 up to the 1 dB drive. A lower ant tap or load line would
   also lower OP1dB at slow_hot, which is the figure nearest its row; this
   was not tried. On the circuit that was kept (5 ohm feeds and the port
   match) the worst phase is 50 ohm, with 1.261 and 1.360 V up to the 1 dB
   drive and 1.428 and 1.519 V up to the 3 dB drive at tt and fast_cold
   (sim loadpull).

Bias generator and line drivers
-------------------------------

Steering kick on the mirror gate
   Whenever G starts from vss the steering node swings by about 2 V, and the
   charge reached the mirror gate. A PMOS cascode on the x100 output, biased
   one iref times 100 kohm below the diode gate, and 1.4 pF on each gate
   keep the error at 0.26% or less 1 ns after a switch (sim biasstep at both
   cold corners).

Break-before-make steering
   The level shifter's rising outputs came before its falling ones. Each
   output now follows its own latch node through two inverters, so the
   falling edges lead and every switch closes before the one it replaces
   opens.

Line offset against the reference
   The line sat 12 mV below the reference follower's output because the line
   follower had wider fingers and a drain switch drop that the reference did
   not see. The fingers are now 3 um on both, and the reference follower has
   a scaled always-on switch in its drain. The ratio of line follower to
   reference follower equals the ratio of their base currents (28 for TX, 14
   for RX), so the offset no longer moves with beta.

Slow tail on G after a wake
   Lifting a reference collector from vss kicked the cascode bias node by
   220 mV, which showed as a 7 ns tail on G (sim biasstep). That node now
   carries 50 uA and 1 pF, and the NMOS cascodes are narrower.

Cascode PMOS in triode at slow_hot
   The loop had 40 dB of DC gain there (sim biasloop). Wider mirror devices
   and switches, each switch in its own well, brought it to 55 dB.

Reference thermal tail
   The TX line reaches 3 mV of its final value 4.9 ns after tx_on at tt (sim
   biasstep), against the 1 ns of line rise in the wake budget. The line
   settles electrically in about 2 ns. The remainder is the Nx = 1
   reference's own self-heating tail, about 10 ns in the model against about
   4 ns for the pairs, which G and the line follow at about 1 mV/K. The tail
   remains. The line followers, their sinks and drain switches were doubled,
   with the reference followers kept at a ratio of 28 (TX) and 14 (RX),
   which brought the RX bases within 3 mV 1.28 ns sooner in a trial at tt.
   TX to RX is now 7.30 ns at tt and 7.98 ns at slow_hot on the
   extraction (sim modes).

Power states
------------

Shifters without vcc
   With vcc gone both of a level shifter's pull-downs let go and its latch
   kept the state it had. In TX at tt the TX line stayed released at
   1.75 V with G at 3.20 V, vddh drew 6.60 mA and 2.42 mA flowed back into
   vcc (sim vccloss at tt on the shifters of that time, as review case D5
   found). Each shifter now has a weak PMOS from vddh to setn (0.3 by
   10 um) and an NMOS from set to vss whose gate is setn. Without drive
   the PMOS lifts setn, which turns off the load that holds set high, and
   the NMOS then pulls set low, so the shifter falls to off (out low,
   out_n high). Off, neither device carries current. On, the PMOS draws
   2.07 uA at slow_hot to 4.53 uA at fast_cold through the pull-down, and
   off the shifter draws 30 pA at slow_hot and 0.67 nA at fast_cold taken
   to 85 C (sim shift at the four corners and at 85 C). The slowest delay
   rose from 0.727 to 0.746 ns at slow_cold, 0.613 to 0.635 ns at tt and
   0.425 to 0.442 ns at fast_cold (sim biasstep). With a kit buffer and
   100 fF on each output the slowest edge went from 0.932 to 0.968 ns at
   slow_hot and 0.770 to 0.792 ns at slow_cold, every falling output still
   leads the other's rise by 0.12 ns or more, the off current did not
   change, and out now falls 3.5 to 15 ns after vcc reaches 0 V where it
   stayed high before (sim shift on both shifters at the four corners). The
   sleep current is 652.67 uA at tt and 85 C with either shifter (sim
   sleep). Sleep to TX now takes 3.98 ns at tt and 4.63 ns at slow_hot,
   and TX to RX 7.38 and 8.05 ns, against 3.95, 4.55, 7.34 and 8.02 ns in
   the last CI, with settled gains of 25.55 and 21.40 dB in TX and 19.91
   and 18.39 dB in RX (sim modes at tt and slow_hot, extraction).

   After vcc falls, the lines now sit at 0.08 to 0.12 mV, vddh draws
   435 uA (slow_cold, fast_cold) to 672 uA (slow_hot) and the cascode bias
   returns 39 to 60 uA into vcc, its own current (sim vccloss at the four
   corners). The tx_on shifter is off within 6.5 ns of vcc reaching 0 V
   at slow_hot.

Timestep too small at the end of the vcc fall
   The vcc-loss bench stopped at fast_cold with a timestep too small on a
   stage device in the extracted core, at the corner where the linear
   ramp of vcc reached 0 V while the pairs were still biased. The fall is
   now a half cosine over the same 20 ns, and the run completes at every
   corner.

Pair currents with the iref pin grounded
   With the pin shorted to vss through 1 ohm, the mirror diode takes
   17.8 uA through the 100 kohm cascode resistor at tt and 22.2 uA at
   fast_cold. The pairs then draw 2.66 (stage 2) to 3.21 (stage 1) times
   their currents in TX and 3.64 to 3.66 times in RX at tt, and 3.90 to
   5.37 times in TX and 5.78 to 5.83 times in RX at fast_cold, with vcc at
   65.5 mA in TX at tt and 76.8 mA at fast_cold (sim irefshort at tt and
   fast_cold). The bound on the mirror current belongs to the bias
   generator. The bench has no row, because no limit can be stated yet
   that the bound is known to meet.

Power-up with the first bias generator
   The mirror of that time started late after vddh rose. Its gate and the
   iref pin were held near vddh by their decoupling while vddh ramped, and
   the 5 uA sink alone had to pull the gate (about 4.4 pF) a threshold
   below vddh. With 20 ns ramps, vddh first, the mirror began to conduct
   about 0.6 us after vddh was up at tt (sim powerup at tt, a trial with a
   probe on the bias nodes). A line released before then runs open loop
   once the mirror starts, because the x10 device that charges vkb starts
   with it and G rises far faster than vkb. With the 20 ns ramps and reset
   released 10 ns after the second supply, stage 2 reached 26.8 mA a
   device against 9.91 mA settled (2.70 times) and stage 1 4.84 times, in
   both orders, and the TX line came within 3 mV of its final value
   2.16 us after the release (sim powerup at tt, 20 ns ramps, a trial).
   The RX line also rose to 126 mV (vcc first) and 360 mV (vddh first)
   while vddh ramped, because the shifters' off bias cannot follow a
   20 ns ramp.

   The bench ramps each supply in 1 us, the second as the first arrives,
   and releases reset 10 ns after. At tt in both orders and at slow_cold
   with vddh first the largest current is the settled one, and the TX line
   is within 3 mV 1,282 ns (tt, vcc first), 262 ns (tt, vddh first) and
   701 ns (slow_cold, vddh first) after the release. At slow_cold with vcc
   first the line is released with vkb at 0.06 V, G goes to 3.13 V and the
   TX line to 1.84 V, and stage 2 draws 23.4 mA a device against 7.70 mA
   settled (3.04 times) for 270 ns until vkb has charged. The line is
   within 3 mV 1,674 ns after the release (sim powerup at tt and
   slow_cold). At slow_hot and fast_cold the largest stage 2 current is
   at most 1.014 times the settled one, and the line is within 3 mV 153
   to 1,539 ns after the release (sim powerup, both orders). The row stayed pending. A wake count of 8 cycles cannot
   cover a mirror start of about 1 us, so the bias generator must start
   vkb (or the mirror) by itself, or the power-up rule must hold rst_n low
   well after vddh is up. Holding it 1 us after vddh in the failing case
   gave 1.00 and 706 ns (sim powerup at slow_cold, vcc first, a trial).
   With 20 ns ramps at slow_cold a hold of 1 us after the second supply
   still gave 3.04 in both orders, and 2 us gave 1.00 with the line within
   3 mV 636 to 656 ns after the release (sim powerup at slow_cold, trials),
   so the datasheet asked for 2 us after vddh. With vddh up from the start
   and a 20 ns vcc ramp, reset 10 ns after it gave 1.00 and 9.4 ns at
   slow_cold (a trial).

Power-up with the restarting bias generator
   With vkb fed through a resistor and the mirror's gates on followers, the
   largest stage 2 current through power-up is 1.017 and 1.019 times its
   settled value at tt and 1.007 at slow_cold in both orders, and the TX
   line is within 3 mV 23.8 to 24.4 ns after the reset release, against
   3.04 times and 1,674 ns before (sim powerup at tt and slow_cold). The
   2 us hold of rst_n after vddh that the earlier bias generator needed is
   no longer asked for.

Power-up run stopped at slow_cold
   With the new bias generator the run stopped at slow_cold mid-way
   through the vcc ramp, with vcc near 0.6 V, on a timestep too small at
   an npn13G2 with no current (the core's x30, or the dump's xqd). It
   failed in one order or the other with 1 Gohm on every node, a gmin of
   10 pS, a maximum step of 1 or 2 ns, half-cosine ramps or 100 iterations
   a step, each tried alone or with the gmin. KLU with 100 iterations a
   step, 10 pS and 1 Gohm runs both orders at tt and slow_cold (sim
   powerup, trials).

Power-up bench run time
   The first power-up deck kept the clock running, and a 2 us run took
   410 CPU-s at tt with 12.7 timepoints a nanosecond, because every corner
   of the pulse source is a breakpoint, even with the clock gated off by a
   behavioural source. The clock is now a burst of 20 cycles around the
   release, which covers the synchroniser and the state edges, and a 5 us
   run takes 46 to 54 CPU-s at tt (sim powerup). The burst must grow with
   any wake count.

Power-up with a tone
   A -55 dBm tone at com needs the modes bench's 1 ps steps, which over the
   1 us ramps, or over the mirror's start after vddh, would take hours. The
   tone variant therefore starts with both supplies up and the mirror
   settled, which is where the vddh-first order ends, and releases reset at
   10 ns with en and tx high. Its operating point with vddh up and vcc at
   0 V did not converge at tt with KLU, with or without 1 Gohm on every
   node. The TX gain is within 1 dB of its final 25.54 dB 8.98 ns after
   the release, the TX line within 3 mV after 11.1 ns, and the run took
   485 CPU-s (sim powerup_tone at tt, `make poweruptone`).

CI time with the power states (missed)
   `.ci/run` on commit 4d4e3b2 took 116 CPU-minutes, against 103 before and
   the 100 aimed at. The modes runs took 22.7 CPU-minutes with the RTL in
   d_cosim, against 45.7, but cmkick took 18.6 (12.1 before), loadpull
   18.5 (15.3) and compression 12.0 (7.8), and the power-down, vcc-loss and
   power-up benches add 15.3. The top cell gained a fifth kit buffer and
   level shifter, two devices in every shifter and the bias generator's
   followers, switches and branches, about a third more MOS devices, and the
   compression deck took 28.7 against 20.6 s for its first 4 ns at tt with
   the same 4,008 timepoints and 12,024 iterations (a hand run of each
   commit's deck), and 172 against 115 CPU-s for the whole run at tt (sim
   compression on this commit and on 77e4d31, on the same machine). A first
   CI run on e87761e, with other runs beside it, took 140 CPU-minutes and
   failed on the power-up row at slow_cold (Power-up run stopped at
   slow_cold).

Power-down and restart
----------------------

In power-down (bias_on low) the diode keeps iref and the dump, the cascode
bias, the output cascode's bias and the followers' bias are cut. Restart
figures below are from a scratch deck of the bias cell and line drivers
that starts in power-down and raises bias_on at 5 ns, with the time for the
x100 current to come within 1% of its final value in the dump (schematic,
slow_cold unless named).

Plain mirror restarts in 680 ns
   With only the dump cut, the x100 left triode and kicked pg by 64 mV
   (40% of its current), and the current took 684 ns to come within 1%.
   The diode's gm is 23 uS at slow_cold, against 4.2 pF on pg.

Cascode gate on the iref pin
   The output cascode's gate sat on the pin node, which has 1.4 pF behind
   the 100 kohm cascode resistor. The cascode's own kick moved that node by
   65 mV, and it recovered with a time constant near 200 ns, which dragged pg
   after it. The cascode now has its own resistor and diode branch (vcb),
   cut in power-down, and the pin node carries no capacitor. With that
   branch held at its value, the restart took 350 ns with L = 2 um, 135 ns
   with L = 1 um and 36 ns with L = 0.5 um (diode, x100 and vkb copy scaled
   at constant W/L). The shorter mirrors were not kept, because the diode's
   threshold mismatch grows as 1/L.

One follower on the mirror gate
   A PMOS follower from the diode's drain (d1) to pg gave pg the follower's
   gm. d1 must fall by the follower's gate-source voltage at each restart,
   and only iref pulls it down, so pg first rose and the x100 stayed off for
   40 ns. A 37 fF capacitor from bias_on_n to d1 now pulls it most of the
   way. The x100's kick still loaded the follower, whose output is the
   diode's gate, so it moved d1 by about 50 mV, and the restart took 27 to
   50 ns over a sweep of follower size, bias and kick capacitor.

Two matched followers
   A small follower drives the diode's gate and a 4x one at the same density
   drives the x100's, so the x100's kick no longer reaches the diode's loop.
   The restart took 12.2, 16.3, 16.6 and 14.5 ns at slow_hot, tt, slow_cold
   and fast_cold with a 24 fF kick capacitor. With 37 fF slow_hot took
   28 ns, because the kick took the pin below its compliance. Followers of
   60 um (the small one 15 um) took 22 ns at slow_cold, for the capacitance
   they put on d1.

Pin below its compliance at slow_hot
   With the followers the pin sits the followers' gate-source voltage lower,
   and at slow_hot it fell to 0.16 V, where the bench's sink gives 8% less
   current (x100 552 uA against 599 uA). rcas went from 100 to 60 kohm, and
   the pin now sits at 0.35 V there.

x100 in triode at slow_hot
   The new cascode bias left the x100 0.33 V of drain-source voltage at
   slow_hot, with an overdrive near 0.45 V, and its current was 2.4% low. The
   branch's top resistor went from 1.67 to 2.5 kohm. The diode now has a
   cascode at xmpc's density, so both see the same drain-source voltage.

Steering error without the gate capacitors
   Without the 1.4 pF on pg and on the pin node, the x100 was 2.5% off 1 ns
   after a switch into a reference at slow_cold (sim biasstep). 0.5 pF on
   vcb and 300 uA in its branch brought it to 0.39% there, 0.26% at tt and
   1.26% at slow_hot (sim biasstep at each corner).

Restart figure taken during the steering kick
   biasstep first read the x100 at the shifted tx_bias edge, when the TX
   switch has already closed, and gave 1.2 to 4.5%. It now reads it at the
   tx_bias source edge.

Sleep current with the new branches
   Both followers and the output cascode's bias branch run in sleep, as the
   mirror must stay ready there. At about 310 and 250 uA, returned into vcc
   as the vkb diode's current is, they left the sum of both rails near its
   former value (655.4 uA at tt and 85 C) while vddh drew 1.30 mA and vcc
   took back 0.70 mA at tt and 0.80 mA at fast_cold (sim sleep at 85 C). A
   regulator that cannot sink would not hold vcc there, and the sum hid the
   vddh current, so they now return to vss at lower currents. With the
   followers at 50 and 12 uA, the output cascode's bias at 50 uA and vkb at
   50 uA, the x100 was still 7.4 and 18.3% off at tt and slow_hot 20 ns
   after a restart (sim biasstep, a trial). With the followers at 190 and
   47 uA it is 1.21 and 0.85% off, and at 312 and 78 uA 0.33 and 1.23%
   (trials at tt and slow_hot). The followers at 190 and 47 uA were kept.
   With the cascode bias at 150 uA in place of 50 the steering error 1 ns
   after a switch went from 3.4 to 3.3% at tt and the restart error to
   0.45%, which was not worth the current (a trial at tt, slow_hot and
   slow_cold). Sleep now draws 1018 uA at tt and 85 C, of which vddh
   969 uA, the sequencer 100 uA and vcc -51 uA (the vkb diode's return)
   (sim sleep at tt, 85 C). The steering error 1 ns after a switch is 3.4
   to 4.0% at the four corners, above the 2% aimed at for the first
   mirror, and the wake and mode-change rows are held by the modes bench.

Restart figures
   With bias_on 200 ns low and tx_bias 20 ns after bias_on rises, the x100
   is within 1.21, 0.85, 1.59 and 0.50% of its settled current at tt,
   slow_hot, slow_cold and fast_cold when tx_bias rises, and vkb is within
   3 mV 9.3, 13.0, 9.2 and 6.3 ns after bias_on (sim biasstep at each
   corner). The TX line after a restart settles 0.43, 2.19 and 0.79 ns
   sooner than from sleep at tt, slow_hot and slow_cold and 0.21 ns later
   at fast_cold, and from sleep it settles in 7.26, 8.51, 6.16 and
   5.59 ns. One biasstep run takes about 150 CPU-s.

TX line after a restart later than from sleep
   With the followers at 312 and 78 uA, the TX line came within 3 mV of its
   final value 0.88, 0.57, 0.65 and 0.63 ns later after a restart than from
   sleep at tt, slow_hot, slow_cold and fast_cold (sim biasstep, tx_bias
   20 ns after bias_on). With tx_bias 24 ns after bias_on it was still
   0.34, 0.33, 0.32 and 0.15 ns later, and the x100 still 0.28, 0.01, 0.34
   and 0.31% off (a scratch copy of biasstep, with the x100 at 404 um), so
   a slow tail near 0.3% of the mirror current, about 0.6 mV on the line,
   remained after the fast part of the restart. Its source was not found.
   With the followers at 190 and 47 uA the line from sleep is slower, and
   only fast_cold is later after a restart (Restart figures).

Power-down current
   With every control low and bias_on low at 85 C the whole macro without
   the sequencer draws 5.98, 5.97 and 6.08 uA from both rails at tt,
   slow_hot and fast_cold, of which the diode takes 5.97 uA and everything
   else 0.018, 0.002 and 0.115 uA (sim powerdown --at temp=85, extraction).

Grounded iref pin (missed)
   With the pin shorted to vss in TX, the pin takes 11.9 uA at tt and
   16.7 uA at fast_cold (2.4 and 4.3 times nominal), and vcc rises from 23.3
   to 54.1 mA and from 18.0 to 70.6 mA (a scratch deck on static_top, at tt
   and fast_cold). The follower loop holds d1, so the short current is d1
   over the 60 kohm of rcas, and d1 follows vddh. A larger rcas would take
   the pin below the sink's compliance at slow_hot. No bound was built.
   On the present circuit the pairs draw 2.55 to 2.66 times their currents
   in TX at tt and 3.85 to 4.59 times at fast_cold, with 13.0 and 17.9 uA
   in the pin and vcc at 61.2 and 74.0 mA (sim irefshort at tt and
   fast_cold).

OP1dB at slow_hot
   With the x100 at 404 um OP1dB was 0.943 dBm at slow_hot (sim
   compression, extraction), against 0.97 dBm before the change, although
   the mirror ran 0.9% higher there. At 400.4 um it is 0.962 dBm, 2.977 dBm
   at tt and 1.112 dBm at fast_cold.

Follower mismatch (open)
   The two followers set pg against pgd, so their threshold mismatch moves
   the x100's current. By the kit's mismatch parameters (4.5 mV um for the
   hv PMOS) the 5 um by 0.45 um follower and the 20 um one differ by about
   3.4 mV at one sigma, about 2% of the x100's current, against about 0.9%
   for the diode and the x100 themselves. This is a hand estimate; no
   mismatch run of the mirror current was made. Longer followers would add
   capacitance on d1 and slow the restart.

Rows after the change
   With the followers at 312 and 78 uA returned into vcc and the x100 at
   400.4 um, on the extraction: TX gain
   25.92, 21.75 and 28.68 dB and RX gain 20.04, 18.48 and 20.26 dB at tt,
   slow_hot and fast_cold, K 2.73 or more, isolation -73.2 dB at worst
   (sim sparam); bias loop margin 75.6 deg at worst (sim biasloop); RX
   noise figure 4.71 dB at slow_hot (sim noise); OP1dB 2.98, 0.96 and
   1.11 dBm and stage 2's peak 1.381 V at fast_cold (sim compression); TX
   power 35.2 mW at tt (sim power). Sleep to TX is 3.95 and 4.52 ns, TX to
   RX 7.30 and 7.91 ns, and the settled gains 25.58 and 24.29 dB (TX) and
   19.96 and 19.28 dB (RX) at tt and slow_cold (sim modes), where a modes
   run took about 635 CPU-s with another run beside it. On the present
   circuit (followers at 190 and 47 uA to vss) every row's figure is from
   the CI run on 4d4e3b2, in the README and the datasheet: OP1dB 0.97 dBm
   at slow_hot, bias loop margin 89.0 deg at worst, TX power 34.8 mW.

Drawn core
----------

Detuned tanks after extraction
   The drawn core adds 9 fF at com, 21 fF at mid and 14 fF at ant on each
   node against the estimates of 5, 8 and 8 fF, so at tt the TX gain peaked
   at 23.9 GHz (scratch sweeps on the extraction). Lcom, Lmid and Lant went
   to 215, 100 and 96 pH.

Long mid wiring in the first drawing
   The first extraction had 39 fF on mid, and the core's own bench gave
   24.6 dB of TX gain and -77 dB of isolation at tt. Narrower tracks and
   emitter straps, shorter node bars and one collector tap per device at the
   end nearer the stage centre brought mid to 21 fF, the gain to 27.7 dB and
   the isolation to -99 dB.

DRC and LVS on the way
   - The injection resistors sat too close to the npn13G2 outline (pSD.b,
     EXTB.c) and now keep 0.6 um.
   - A rounding slip drew 1 x 1 via stacks with pads too small for M2.d to
     M4.d.
   - A collector tap pad came within 0.16 um of the emitter fingers (M1.b),
     and a base stack within 0.29 um of the wide emitter Metal2 (M2.f).
   - With larger emitter resistors the vss spine met a taller resistor head
     through a 0.07 um neck (M1.a), so it got connector columns.
   - Resistors placed by their exact widths left shapes off the 5 nm grid
     once a width such as 4.9675 um was rounded by the PCell. The script now
     places each resistor by the size that the PCell draws.
   - The n half's emitter straps stopped short of the resistor head, so LVS
     found unmatched emitter nets. They now reach it.

Probes on the flat extraction
   The extracted core is flat, so a probe of stage 2's emitter node became
   xs2_etx instead of xs2.etx and the compression bench lost its Vce columns.

Neutralization under mismatch
   The kit draws one area factor of 10% sigma for each npn13G2 instance,
   whatever its Nx, and the output admittance moves by about gm times the
   imbalance between an active device's base-collector capacitance and its
   idle partner's. With one instance a device, sample 9 of the 20 at tt had
   TX S22 of -2.4 dB. Each device is now four units of nx/4 emitters (Nx 1
   in stage 1, 5 in stage 2). Each half of a stage is one row of units,
   T R R T T R R T along the chain, so that every active device shares its
   centroid with the device that neutralizes it.

   We chose the unit count on the core's schematic. The table gives the
   worst of 20 mismatch samples for each figure and the range for K (sim
   sparam at the corner named, with ``--schematic`` for the schematic rows).
   The "before" rows are the tree before the split, with one instance a
   device.

   .. list-table::
      :header-rows: 1
      :widths: 28 12 12 12 14 14 8

      * - Circuit
        - Corner
        - TX isolation (dB)
        - RX isolation (dB)
        - TX K
        - RX K
        - TX S22 (dB)
      * - one instance, extraction (before)
        - tt
        - -61.5
        - -63.3
        - 1.67 to 1.78
        - 1.87 to 2.03
        - -2.4
      * - one instance, extraction (before)
        - fast_cold
        - -62.8
        - -66.2
        - 1.41 to 1.61
        - 1.66 to 1.89
        - -3.2
      * - one instance, schematic
        - tt
        - -64.0
        - -66.2
        - 1.42 to 1.49
        - 1.54 to 1.70
        - -5.6
      * - one instance, schematic
        - fast_cold
        - -67.0
        - -68.4
        - 1.19 to 1.33
        - 1.32 to 1.55
        - -5.7
      * - two units, schematic
        - tt
        - -67.5
        - -71.0
        - 1.45 to 1.53
        - 1.62 to 1.72
        - -6.8
      * - two units, schematic
        - fast_cold
        - -70.3
        - -73.6
        - 1.17 to 1.27
        - 1.32 to 1.49
        - -5.8
      * - four units, schematic
        - tt
        - -70.9
        - -78.4
        - 1.49 to 1.55
        - 1.64 to 1.78
        - -10.9
      * - four units, schematic
        - fast_cold
        - -76.2
        - -79.8
        - 1.21 to 1.31
        - 1.35 to 1.55
        - -8.6
      * - four units, extraction as signed off
        - tt
        - -61.2
        - -59.2
        - 1.80 to 1.88
        - 1.98 to 2.15
        - -3.2
      * - four units, extraction as signed off
        - fast_cold
        - -61.5
        - -60.8
        - 1.60 to 1.69
        - 1.76 to 1.98
        - -2.6
      * - four units, extraction, each unit simulated
        - tt
        - -65.4
        - -64.9
        - 1.89 to 1.97
        - 2.11 to 2.26
        - -5.8
      * - four units, extraction, each unit simulated
        - fast_cold
        - -63.6
        - -64.0
        - 1.65 to 1.74
        - 1.83 to 2.05
        - -3.6

   The schematic has no wire loads, so its tanks are detuned and its K is
   lower than the extraction's. K stays above 1 in every sample of every
   run, and above the 1.5 margin in every sample of the four-unit
   extraction runs. On the schematic at fast_cold it is under 1.5 in every
   sample.

   After the port match, which lowers the Q of both port nodes, the same
   runs gave (worst of 20 samples, K the least):

   .. list-table::
      :header-rows: 1

      * - Circuit
        - Corner
        - TX isolation (dB)
        - RX isolation (dB)
        - TX K
        - RX K
        - TX S22 (dB)
      * - four units, extraction as signed off
        - tt
        - -64.3
        - -63.0
        - 2.68
        - 2.63
        - -4.0
      * - four units, extraction as signed off
        - fast_cold
        - -64.8
        - -64.3
        - 2.72
        - 2.65
        - -3.3
      * - four units, schematic (make unitmismatch)
        - tt
        - -74.4
        - -81.9
        - 2.51
        - 2.47
        - -8.9
      * - four units, schematic (make unitmismatch)
        - fast_cold
        - -80.0
        - -83.2
        - 2.45
        - 2.48
        - -6.5

   The extraction as signoff simulates it still carries one npn13G2 a
   device. signoff joins the emitters that share their nodes into devices
   of a width found in the schematic, and it takes the stage instances'
   nx = 4 and nx = 20 for such widths, so the extraction's mismatch rows
   still draw one factor a device. The last two rows are a scratch run on
   the same layout with the stage parameter renamed, which keeps the
   sixteen units of each stage. There 19 of the 20 samples have TX S22 of
   -11.8 dB or better at tt and -10.1 dB or better at fast_cold. Sample 6
   misses the -6 dB aim at both corners (-5.8 and -3.6 dB), and it has the
   highest TX gain of the run (31.6 dB at tt).

Emitter buses beside the collector tracks
   In the first drawing of the unit rows the TX emitter bus ran on Metal3
   0.29 um from the near collector track, and the capacitance of each node
   rose from 9, 27 and 20 fF to 20, 55 and 33 fF at com, mid and ant
   (extraction). The TX gain peak fell from 26.8 to 25.7 GHz and the RX peak
   from 29.1 to 26.0 GHz at tt (sim sparam). The emitter buses now run near
   the centre line, the collector tracks are 0.8 um wide and the units abut,
   which gives 14, 39 and 27 fF.

Coupling between the two base buses
   The TX and RX base buses of each half first ran 0.58 um apart, and every
   RX base rose to its bus through the TX bus at its full width. That put
   6.4 fF between the TX and RX bases of stage 2 (0.01 fF before the split),
   which acts on the neutralizing side of the bridge. With each unit
   simulated, TX S22 at tt was -10.3 dB and best with the stage 2 RX units
   about 15% smaller (-13.7 dB at -10%, -6.1 dB at +10%, scratch runs of the
   sparam deck with the units' Nx edited in the extracted netlist), and one
   of the 20 samples went unstable (differential K of -4.9 at tt and -13.6
   at fast_cold). The RX bus now sits 2.4 um above the TX bus and each RX
   base rises through a 0.6 um neck. The best S22 is at the drawn size
   again (-13.9 dB nominal, -12.5 dB and -12.0 dB with the RX units 10%
   smaller and larger), as it is on the layout before the split.

   The longer rows still move the tuning, which was left for the match.
   Against the tree before the split, on the extraction at tt (sim sparam),
   the TX gain peak is at 25.6 GHz (26.8 before) and the RX peak at 28.1 GHz
   (29.1), TX gain at 28 GHz is 29.0 dB (30.6), TX S11 is -8.4 dB (-12.5)
   and nominal TX isolation is -76.5 dB (-94.6). With each unit simulated
   the peaks are at 24.4 GHz (TX) and 26.7 GHz (RX), because four units
   carry about a third more collector-substrate capacitance than one device
   of the same Nx.

Behavioural model
-----------------

model/rostrx.va describes the macro between com and ant as a
short-circuit admittance matrix of two differential ports, one matrix a
mode, chosen by the mode terminal (TX above 0.6 V). In each mode the forward
term is two unit-peak resonators and a first-order all-pass around a tanh
with a small quadrature term for AM-PM, the reverse term is a conductance
and a capacitance, and each port is a conductance, a capacitance and a
lossy inductive branch of Q 30. The inductive branch stands in where the
port is inductive at 28 GHz (TX com, RX ant), because a negative
capacitance would make the model unstable in a transient run.

The model bench (sim model) fits every parameter at its corner from two
block runs, compiles the model with OpenVAF into the run folder, runs it,
and compares it with the whole chain.

.. list-table::
   :header-rows: 1
   :widths: 25 35 40

   * - Run
     - Circuit
     - Fitted from it
   * - .sp, 20 to 36 GHz, TX and RX
     - extracted core with its tanks, tap feeds and port capacitors, and
       the bench's own TX and RX references in place of the bias cell and
       line drivers
     - each port's conductance and inductive branch exactly at 28 GHz and
       its capacitance from the susceptance over 24 to 32 GHz, the reverse
       term at 28 GHz, and the forward resonators over 24 to 32 GHz with
       the gain and phase exact at 28 GHz
   * - held 28 GHz tones, 1 dB steps of 0.5 ns, TX and RX
     - the same block, 100 ohm differential source and load
     - the output 1 dB point and the phase change there, which set the tanh
       limit and the quadrature term through the tanh's describing function
   * - .sp at 27.5 to 28.5 GHz, TX and RX
     - the top cell with the static controls and the vcc and vss feeds of
       the sparam bench
     - nothing, it is the reference for model_agreement

The forward resonators are fitted to the admittance that, with the fitted
ports, gives the block's own forward S-parameter. Fitted to the block's
forward admittance instead, the model's gain left the block's by up to
1.6 dB within 26.5 to 29.5 GHz, because a conductance, a capacitance and one
inductive branch follow each port only near 28 GHz.

Model against the transistors at 28 GHz on the first drawn core, before the
unit devices and the port match (sim model at each corner, on the
extracted core). One run takes 24 to 29 CPU-s, extraction included.

.. list-table::
   :header-rows: 1

   * - Corner
     - TX model
     - TX chain
     - TX error
     - RX error
     - Block TX OP1dB
     - Model TX OP1dB
   * - tt
     - 30.25 dB
     - 30.57 dB
     - 0.31 dB
     - 0.23 dB
     - 3.67 dBm
     - 3.60 dBm
   * - slow_hot
     - 25.73 dB
     - 26.00 dB
     - 0.27 dB
     - 0.53 dB
     - 1.89 dBm
     - 1.95 dBm
   * - slow_cold
     - 28.95 dB
     - 29.23 dB
     - 0.27 dB
     - 0.21 dB
     - 1.78 dBm
     - 1.72 dBm
   * - fast_cold
     - 32.57 dB
     - 32.68 dB
     - 0.10 dB
     - 0.04 dB
     - 1.70 dBm
     - 1.62 dBm

On the present circuit the TX error is 0.31, 0.41, 0.29 and 0.09 dB at tt,
slow_hot, slow_cold and fast_cold, and the model meets the block within
0.30 dB across the band (sim model at each corner).

The error is the block's, because the model meets the block within 0.13 dB
from 26.5 to 29.5 GHz at every corner. The chain's gain is 0.04 to 0.53 dB
above the block's, which has the bench's references in place of the bias
cell and its line drivers.

The held-tone OP1dB of the block is a model figure and differs from the
compression bench's, which ramped 1 dB/ns through the whole chain for 40 ns
when these were taken:
3.67 against 4.09 dBm at tt and 1.89 against 1.50 dBm at slow_hot. The held
tones cost about 12 ns of transient a mode against 40 ns for TX alone. We
have not separated the part of the difference due to the ramp from that due
to the reference lines.

Records of the model fitted at tt (`make modelrecords`, which reruns sim
model at tt):

.. list-table::
   :header-rows: 1

   * - Figure
     - TX
     - RX
   * - Gain at 28 GHz
     - 30.25 dB
     - 22.90 dB
   * - Phase at 28 GHz
     - 56.7 deg
     - 91.4 deg
   * - Gain at 24 and 32 GHz
     - 27.24 and 26.01 dB
     - 17.83 and 22.00 dB
   * - Group delay at 28 GHz
     - 65.6 ps
     - 62.0 ps
   * - Output 1 dB compression
     - 3.61 dBm
     - -11.17 dBm
   * - AM-PM at the 1 dB point
     - 1.6 deg
     - 1.0 deg
   * - Saturated output
     - 10.5 dBm
     - -4.9 dBm
   * - OIP3, two tones 100 MHz apart
     - 13.4 dBm
     - -1.3 dBm
   * - IIP3
     - -16.8 dBm
     - -24.2 dBm

The third-order products rise 2.99 dB/dB in both modes. Beyond 24 to 32 GHz
the model's gain leaves the block's by up to 1.5 dB at 20 and 36 GHz. Past
the 1 dB point the shape of AM-AM is the tanh's and AM-PM is the quadrature
term's, which grows with the compression, so neither is a transistor figure
there. Up to the 1 dB point the model's compression follows the block's held
tones within 0.11 dB in TX and 0.03 dB in RX (sim model at tt).
doc/model_tt.png is drawn from these records.

Failures met while building the model:

- OpenVAF's laplace_nd drops the highest numerator coefficient when the
  numerator and denominator have the same order. The all-pass
  (1 - s tau)/(1 + s tau) gave 1/(1 + s tau) and a high-pass gave zero. The
  all-pass is now written 2/(1 + s tau) - 1, and every laplace_nd is
  strictly proper. tau = 0 put a zero leading coefficient in the
  denominator and made the operating point NaN, so tau has a floor of
  1e-16 s.
- numparam pasted {1-txmode} into a B-source expression without
  parentheses, giving 1 - 1*v(level_rx), and the source put out 2.3 V in
  place of 2.8 mV. B sources now use the bare parameter name.
- A reference device switched off by its current source stopped the block's
  operating point ("The temperature limiting function received NaN"),
  because npn13G2 self-heating stalls at zero current. Both references keep
  their current, and the idle one is cut from its line by 1 Gohm.
- The PWL corners of the first staircase stopped the fast_cold block run
  with a timestep too small on an idle stage 1 RX device. The steps are now
  tanh edges of 20 ps.
- The trapezoidal rule stopped the block within 50 ps, so the held tones use
  Gear at 1 ps. Gear reads the small-signal gain 0.5 dB below .sp there, but
  a 0.5 ps step moved the 1 dB point by only 0.03 dB at tt, so the loss lies
  ahead of the limiting stage and 1 ps is kept. The model's own held tones
  need 0.2 ps with the trapezoidal rule: at 1 ps its 1 dB point read
  0.24 dB low at tt.

Sequencer
---------

Reset release and the wake count
   pd and reset load a wake count of eight cycles, and the state flops are
   released by the count's last flop, so a reset pulse shorter than a cycle
   still holds both lines down for the whole count after it. The count runs
   in Gray code and stops on its last value. In binary the second edge after
   a release would change two bits, so a late resolution of the first flop
   could skip a state and shorten the count. In Gray code one bit changes at
   each edge, and the first two flops are the reset release synchroniser.
   The sequencer grew from 18 cells (6 flops, 246 transistors) to 32 cells
   (9 flops, an OR and 22 gates, 404 transistors). We synthesized all 18
   orders of a three-bit Gray code with the count's table fixed at eight.
   The best saved 10 transistors over the generic count, and we kept the
   generic count, whose length follows WAKE_CYCLES.

Power-down clear
   pd makes one spurious clock edge through the clock hold OR when it rises
   with clk low. With the state flops cleared only through the count's last
   flop, that edge reached them before their clear in the RTL simulation,
   and the testbench found 92 failures, lines that rose between edges. The
   state flops now take pd in their own clear, as every other flop does. In
   the gate netlist that clear goes through one gate and the edge through
   the OR and its nine clock pins. With pd rising 0.5 ns after a falling
   edge in RX_REF, rx_on stayed at 5.1 mV, and pd cleared rx_bias in 0.35 ns
   and bias_on in 0.31 ns (sim logic at tt). At fast_cold rx_on stayed at
   6.2 mV and the clears took 0.25 and 0.22 ns, at slow_hot 4.5 mV and
   0.49 and 0.44 ns, with no sequence error (sim logic at each corner).

Simulation cost
   The kit-cell sequencer now costs about twice the CPU time per simulated
   nanosecond. In a scratch deck of the sequencer alone, driven as in the
   modes deck and run with its solver options at 1 ps for 30 ns at tt, the
   old netlist took 164.7 CPU-s and the new one 339.6 CPU-s. The old cells
   took about two thirds of the 656 CPU-s of a modes run at tt, so each
   modes run should grow by about 450 CPU-s with no other change. The logic bench, now 158 ns long
   with the power-down steps, took 968 CPU-s at tt against 323 CPU-s for
   the old deck's 110 ns.

Modes run time with the wake count
   The modes bench now starts powered down and waits for the wake count, so
   a run is 60.3 ns long against 48.3 ns. With the sequencer as its kit-cell
   netlist a run took 1023 CPU-s at tt, and with the RTL in d_cosim 345 CPU-s
   (sim modes with the kit cells and with the RTL in d_cosim at tt, with other runs beside them).
   Four corners of the first would have taken about 68 CPU-minutes of CI,
   against 46 before, with CI already at 103. The modes bench in CI therefore
   runs the RTL in d_cosim, with the slow Liberty clock-to-output at every
   corner, which no corner exceeds. The kit-cell netlist runs with the whole
   analog chain in `make gatemodes` (tt and slow_cold, recorded), and in the
   sleep, power, power-down, vcc-loss and power-up benches in CI, where its
   current and its outputs' levels are what those benches read. With the
   kit cells, pd_wake, sleep to TX and TX to RX are 20.2, 4.20 and 7.45 ns
   at tt and 20.8, 4.80 and 8.13 ns at slow_cold, 0.39 to 0.46 ns under the
   d_cosim runs, because the kit cells' clock-to-pin is 0.36 and 0.50 ns
   against the 0.71 ns of the slow Liberty (make gatemodes on 4d4e3b2).

Sleep window
   The sleep bench averages from 20 to 30 ns, three cycles after the wake
   count's last edge, in a 30 ns run. It read 1011.4 uA at tt and 85 C,
   against 1017.7 uA from 30 to 40 ns in a 40 ns run (sim sleep at tt).

Sleep clock
   The flops' clock is gated only in power-down. In sleep the sequencer's
   kit cells draw 100 uA at tt and 85 C (sim sleep at tt), where they drew
   49 uA before pd. Three flops were added, and the clock hold OR now
   charges the flops' clock pins inside the sequencer's supply, which the
   bench's clock buffer did before. In the logic bench at tt the sequencer
   and the bench's clock buffer drew 98.2 and 8.7 uA in sleep, against 48.5
   and 21.1 uA for the old netlist and deck. In power-down the sequencer
   draws 0.10 uA (sim logic at tt). In TX it draws 98.5 uA, and TX power
   stayed at 33.7 mW (sim power at tt). A sleep gate would save most of the 100 uA, but sleep
   stays above 0.6 mA for the mirror and dump, and the gate's flop and
   gates would run in every whole-circuit bench.

Sequencer flow
--------------

The sequencer goes through the kit's stock OpenROAD flow for ihp-sg13g2 at
500 MHz, run outside the install by `make flow` or the bench flow. The run
lives under build/flow (or the signoff run folder). The bench then times
6_final.odb with 6_final.sdc and 6_final.spef once for each corner, in an
OpenROAD session that has only that corner's Liberty loaded and the 5%
derate set.

The settings that mattered:

- A 100 by 100 um die with the core 17.5 um in from each edge. A core under
  about 54 um wide leaves no room for the stock TopMetal1 grid.
- CORNERS = slow fast, slow first, with a hold margin of 50 ps. Without
  CORNERS the flow repairs at typical only.
- Clock tree leaves of 8 sinks at most and a buffer distance of 100 um,
  because the Liberty fanout limit of 8 binds clock nets too.
- Routing tracks on the cells' grid (0.48 um by 0.42 um on Metal1 to
  Metal5) and a global routing layer adjustment of 0.3.
- Fill without decaps, which stay clean when placed before detailed routing.
- Port budgets count from the mean clock arrival at the registers, which is
  known only once the tree is built. CTS timing repair is skipped, and
  POST_CTS_TCL reads the SDC again before repair_timing.

The SDC budgets:

.. list-table::
   :header-rows: 1

   * - Port
     - Budget
     - Reason
   * - en, tx
     - input delay 1.0 ns max, 0 ns min
     - launched by the beamformer's registers on the same clock, which take
       half the period to reach the macro edge; they may change right at
       the edge, so every hold margin is the macro's own
   * - rst_n
     - 2.0 ns max delay, no removal check
     - asynchronous, and its release is taken through two flops
   * - pd, falling
     - input delay 1.0 ns max, 0 ns min, from the clk pin
     - released by a beamformer register on the same clock; it gates the
       clock at the root, so its budget cannot count from the registers
   * - pd, rising
     - 2.0 ns max delay to the clears, no hold check
     - asynchronous; its one spurious clock edge finds the flops cleared
   * - clock hold OR
     - checked against the high phase, 0.25 ns setup before the rising
       edge and hold to the same edge
     - a fall of pd while clk is low only moves the falling clock edge;
       0.25 ns covers the flops' minimum low pulse of 0.21 ns at slow
   * - tx_bias, tx_on, rx_bias, rx_on, bias_on
     - output delay 1.5 ns max, 0 ns min
     - 0.5 ns from the clock, the clock-to-output budget of the wake timing;
       the bias lines are not clocked
   * - every input, every output
     - sg13g2_buf_2 driver, 20 fF load
     - the benches' drivers, and one buf_4 at the macro edge with up to
       about 100 um of wire

Figures from `signoff sim signoff/rostrx.toml flow --corner tt`, with pd,
bias_on and the wake count: no routing or antenna violations, 0.0318 ns of
slack at slow (setup, on the outputs; hold 0.1160 ns) and 0.0500 ns at fast
(hold; setup 0.3059 ns), and 9 registers in the routed design as in the
gate netlist. The clock hold OR's check had 0.6128 ns of setup slack and
0.1160 ns of hold at slow, 0.6899 and 0.0500 ns at fast, where its hold is
the corner's worst. Each session prints the OR's two slacks, and the bench
fails if either lies below the worst slack that it reports, so the printed
figures cover the OR. The flow's own final report (6_finish.rpt) shows the
same check, against the rising edge. The run took 87 s of wall time and
103 CPU-s. The
outputs' 0.5 ns budget binds at slow. Before pd, the figures were 0.0385 ns
at slow and 0.1127 ns at fast with 6 registers, and in a scratch run with a
0.2 ns clock setup slack fell to -1.544 ns at slow and -1.098 ns at fast,
so the figures respond to the constraint.

Traps met:

- pd's budget first counted from the registers' mean clock arrival, as en's
  does. That is an input delay against a register's clock pin, behind the
  OR that pd drives, and the flow's global route stage hung in its
  register-to-register report (stopped after 12 CPU-minutes). pd now counts
  from the clk pin.
- OpenSTA infers the OR's gating check against the low phase, setup to the
  falling edge, which gave -0.53 ns after the tree with pd's 1.0 ns budget.
  The check that the circuit needs is against the high phase.
- The flow writes its SDC again after each step without
  set_clock_gating_check, and the next step reloads that copy. Every step
  that times or repairs the design (PRE_*_TCL hooks in flow/config.mk) and
  both timing sessions apply the committed SDC's line again. The resizer
  step has no hook, so its report (3_resizer.rpt) alone shows the OR checked
  against the low phase.
- set_false_path -to the OR's B pin is refused as not a valid endpoint.
- The tree's dummy load drove no net, so its output had no parasitics and
  the sessions counted it as an unannotated driver. CTS_ARGS turns dummy
  loads off.

- The flow's own synthesis maps the RTL differently from
  tools/synth_seq.sh (a nor4 in the next-state logic, for one), so the bench
  compares the register count of the two netlists, not their gates.
- The route metrics carry the antenna keys twice, once from the router and
  once from the final antenna check. The last pair is the one read.
- A probe session that ran detailed_route on the globally routed database
  alone ended after its guide set-up, with no report and exit status 0. The
  bench therefore requires every line that it reads (both worst slacks and
  zero unannotated drivers after the SPEF) and never trusts the exit status
  alone.
- A setup margin of 0.1 ns in the flow's timing repair did not help: the
  routed slow slack fell to 0.032 ns, so the default margin is kept.

Benches and scripts
-------------------

Modes run time
   One modes run at tt took 702 s in `make` at tt and 1,044 to 1,064 s at
   the other corners with eight to fifteen runs sharing the 8 cores, against
   396 CPU-s at tt when the solver was chosen. The circuit is not the cause.
   Over its first 8 ns at tt, the modes deck of the tree before the unit
   devices and the port match took 21,117 Newton iterations and 105 CPU-s on
   this machine, and the present deck 20,949 iterations and 93 to 99 CPU-s
   (the machine's load differed between these runs), so this machine is
   slower than the one that gave 396 s. Of those 93 s, 80 s is device
   evaluation, and the sequencer's kit cells take about two thirds of the
   run (31.7 s with the sequencer replaced by sources, a trial only).

   Trials over the same 8 to 16 ns, against Gear at 1 ps: Gear at 2 ps with
   maxord 3 or 4 read the TX tone 1.5 dB low, as order 2 did (below); the
   trapezoidal rule with xmu 0.45, 0.4 and 0.3 at 2 ps read it 1.4, 2.8 and
   5.5 dB low, and at 1 ps with xmu 0.45 it stopped (timestep too small on a
   stage 1 device); reltol 2e-3, vntol 1e-5 and abstol 1e-10 each saved at
   most 6% of the iterations. None was kept.

   The window is now 21 ns instead of 25 ns, which is the 10 ns row plus the
   10 ns that the settling script holds the gain in band before its final
   value, and one more. A run is then 48.3 ns instead of 56.3 ns. At tt it
   took 656 CPU-s, against 765 CPU-s for the 25 ns window just before, both
   with other runs on the machine, and wake_to_tx, tx_to_rx and the RX gain
   did not move in their fourth decimal while the TX gain rose by 0.008 dB
   (sim modes at tt, extraction). The bench's limit is 40 minutes, so that a run
   on a busy machine stays near a third of it.

- A missing crossover in biasloop printed a false margin because ngspice's
  vector(2) is [0, 1], not zeros. It is now vector(2)*0, and a sweep cut
  short fails as it should.
- Icarus 13 returned a wrong $isunknown for a concatenation passed to a task,
  which gave 40,218 false failures in the sequencer testbench. A reduction
  XOR test replaced it.
- A comment starting with the simulator's name in the co-simulation wrapper
  was read as a pragma and broke the build. It was reworded.
- The settling script missed a slow 100 MHz gain wobble when it only looked
  at the last 1 ns. It now requires 10 ns in band before the final value.
- ngspice's meas could not find a vector made by let in the modes deck. The
  line settling time is now taken with vector comparisons instead.
- Yosys check -assert saw the mapped cells' outputs as undriven until the
  Liberty was read with read_liberty -lib.
- With the vss feed, trapezoidal integration stopped with a timestep too
  small in cmkick and in compression at the cold corners, so both use Gear.
  At fast_cold the corners of the trapezoidal kick then stopped cmkick too,
  after the design change of stage 2. The kick is now a Gaussian of the same
  charge and 6 ps width, whose spectrum stays within 5 dB of flat to 47 GHz.
- In modes, Gear with 2 ps steps read the TX gain 1.2 dB low, so the first
  fast bench used the trapezoidal rule. After the bias and core changes the
  trapezoidal rule blew up from the operating point within 20 ps at every
  corner, on the dump transistor and on idle npn13G2 devices. Gear at
  0.2 ps stayed quiet from the same point, so the fault is numerical. Gear at
  2, 1.5 and 1 ps read TX 1.8, 0.9 and 0.3 dB below sparam at tt, so modes
  uses 1 ps.
- KLU found the modes matrix singular at the operating point, and later the
  operating point at slow_hot did not converge with it. Every node now has
  1 Gohm to ground (rshunt), about 1 nA.
- A 60 ns window put tx's fall on a rising clock edge, so the change edge came
  a cycle late. The long window is 61 ns, and every window must be an odd
  number of nanoseconds.
- signoff's summary line drops figures from long runs, so `make longmodes`
  writes every figure of the long window to a file of its own.
- Stopping the bench clock between the edges that the sequencer needs saved
  3% of a Gear modes run (384 against 396 CPU-s at tt) and was dropped.
- In the noise sweep around the band, wrdata refused a 33-point vector named
  kelvin, because kelvin is also an ngspice constant (-273.15) and the two
  lengths differed. The sweep names its columns source_kelvin and
  source_ohm. The one-point noise bench keeps its names and agrees with the
  sweep at 28 GHz to five digits (3.2264 dB at tt).
- In the load-pull deck, `if $run eq nominal` inside a foreach made
  ngspice look for a vector named nominal and print a warning for every
  run, which voids the run. The nominal run now comes first on its own and
  the loop compares only numbers. A loop index inside `$&vector[...]` was
  not expanded either, so alterparam takes literal values in each branch.
- rx_overdrive and loadpull ramp faster than compression to stay within
  their CPU budgets. rx_overdrive ramps 20 dB/ns and takes 67 CPU-s a
  corner; loadpull ramps 5 dB/ns from -45 to -12 dBm and takes 214 CPU-s
  a corner for its five runs (sim at all four corners, two at a time). Into 100 ohm
  at 5 dB/ns, stage 2's peak up to 3 dB of compression read 1.303 V at tt
  and 1.360 V at fast_cold, against 1.302 and 1.359 V from the compression
  bench at 1 dB/ns (sim loadpull and compression, extraction).
- The compression bench now ramps 2 dB/ns from -50 to -12 dBm in 21 ns,
  where it ramped 1 dB/ns for 40 ns, to save CPU. Its nominal record at
  5 dB/ns in loadpull had given OP1dB within 0.03 dB of it at every corner.
  At 2 dB/ns OP1dB moved by -0.013, -0.002, -0.012 and -0.013 dB at tt,
  slow_hot, slow_cold and fast_cold, stage 2's peak up to 3 dB of
  compression by under 1 mV, and a run took 111 to 141 CPU-s instead of
  about 200 (sim compression at each corner, extraction).
- The modes run misses its run-time target of a third of the first cut's
  16 CPU-minutes (about 320 CPU-s). Attempts at tt on the extracted core,
  CPU-s and TX gain against sparam: the trapezoidal rule at 2 ps, 225 s
  and 0.16 dB on the first-cut circuit, but it blows up on the present one;
  Gear at 2 ps, 215 s and 1.8 dB low; Gear at 1.5 ps, 274 s and 0.9 dB low;
  Gear at 1 ps, 396 s and 0.3 dB low, which is kept because the settled
  gains must agree with sparam within 0.5 dB; the clock stopped between the
  edges that the sequencer needs, 384 s. Seven runs sharing the machine took
  450 to 480 CPU-s each, under half of the 30-minute limit. This machine
  is slower (Modes run time, above).
