Design review
=============

The plan was reviewed before design work by readers who had only the
specification and the plan. Each finding below was shown with a failing case
worked by hand from the kit's model cards. The fixes are in the circuits, and
each finding has the test or run named in the last column. A second reading of
the plan added S1 and S2.

Status says what has been run on the current circuits. "Run at tt" means the
named bench has been run at the typical corner only, and the other corners are
still open in signoff/pending.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 27 30

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run, and status
   * - R1
     - Common-mode oscillation in TX at tt, worse at fast_cold. For common
       mode the idle and active base-collector capacitances add, the emitters
       see full common-mode gm and the ports give no common-mode load. Loop
       gain about 14 to 29 around the tanks.
     - high
     - One shared emitter resistor per pair, mirrored in the references.
       Centre-tapped tanks with coupled halves (k = 0.7).
     - cmkick bench (cm_decay) with differential-only terminations.
       Run at every corner on the extracted core with the vss feed: 98.4 dB or more on the present circuit, the ring falls to the 1 uV floor (sim cmkick).
   * - R2
     - A two-port of differential ports never drives common mode, so K can
       pass while R1 oscillates.
     - medium
     - sparam uses four single-ended ports, converted to mixed mode. K and
       delta are the worse of differential and common mode.
     - sparam bench. Run at every corner on the extracted core: K, the least of differential and common mode, is 2.78 at tt and 2.80 at fast_cold on the present circuit, 2.72 the least, at slow_hot (sparam in the CI run on 4d4e3b2). On the first cut, in a scratch copy at tt with the emitter resistors shorted and the tank halves uncoupled (k = 0.01), tx_k fell to 0.46 and cm_decay to 0.0 dB, so both rows see the loop. That scratch check was not repeated on the present circuit.
   * - R3
     - The break is bypassed through en or reset: en low for one cycle with tx
       flipped gave 2 ns of off time, and a reset pulse mid-TX gave less.
     - high
     - Any fall of a line, from a tx change, en low or reset, holds both lines
       down for two full cycles. Reset counts as a fall.
     - Sequencer testbench cases (en low one cycle with tx flipped, reset
       pulse mid-TX, tx toggling every cycle, en falling inside the break).
       Met: 0 failures in 20,110 cycles with these cases and a fixed-seed random sequence (sim sequencer). The planted one-cycle break gives 140 failures.
   * - R4
     - The bias loop slews G from ground on a large capacitor, so tx_to_rx is
       11 to 19 ns at slow_cold.
     - high
     - Small reference loop with its own follower and a bypassed base
       resistor. The line driver is a second follower on G, outside the loop.
       The reference is precharged one cycle before its line.
     - biasloop (bias_loop_margin) and the modes bench, which prints each
       step. Phase margin 73.3 to 81.2 deg over the four corners (sim biasloop). The modes bench prints each step of the wake chain.
   * - R5
     - With the mirror steered to neither reference, its output went into
       triode and closing a switch kicked the mirror gate by 0.2 to 0.3 V.
     - high
     - Make-before-break steering into a dump branch near the reference
       collector voltage.
     - biasstep bench at slow_cold and fast_cold, x100 drain current within
       2% of final 1 ns after each switch. Worst error 1 ns after a switch is 0.16% at slow_cold and 0.23% at fast_cold (sim biasstep).
   * - R6
     - The follower fights the line pull-down, and G floats in every .op once
       its mode ends.
     - medium
     - G is pulled to vss when its mode is off, and the line follower's drain
       switch opens with the pull-down.
     - biasstep prints V(G) and the idle line in sleep and in each mode.
       The idle G and the idle line stay below 1 uV in sleep and in the other mode at both cold corners (sim biasstep).
   * - R7
     - The TX to RX budget had no margin (typical clock-to-output, unequal
       settle, base lag ignored).
     - medium
     - New budget with slow Liberty clock-to-output, equal settle in both
       directions and the base lag counted.
     - modes bench prints the time of each step. Met at every corner on the extracted core with the kit-cell sequencer: sleep to TX 3.95, 4.55, 4.52 and 3.38 ns and TX to RX 7.34, 8.02, 7.91 and 6.66 ns at tt, slow_hot, slow_cold and fast_cold on the present circuit (sim modes). Clock edge to the macro pin is 0.14 to 0.27 ns from transistors, and the TX line settles more slowly than budgeted (Design notes, Reference thermal tail).
   * - R8
     - With PTAT bias, stage 2 had only 3.1 mA a side at -40 C against 3.3 to
       3.6 mA peak for 0 dBm.
     - medium
     - Stage 2 at Nx = 10, 3.9 mA a side at -40 C.
     - compression bench, which also prints the least Vce. Met at every corner on the extracted core with stage 2 at Nx = 20: on the present circuit 0.97 dBm at slow_hot is the lowest, least Vce 0.38 V at slow_hot (sim compression).
   * - R9
     - Swapping only stage 1's RX collectors leaves the chain near -34 to
       -52 dB, so the planted fault is not caught.
     - high
     - The fault is planted in the shared stage cell, and later in the layout
       script too.
     - faults check on tx_isolation. Planted as a [[fault]] that patches the stage cell and the layout script together, so LVS still matches and the extraction carries it. The faults check of CI's make signoff on the present circuit caught it on tx_k, -2.67 at fast_cold and -2.41 at best over the four corners on the extraction. tx_isolation under the fault was read only on an earlier state of this circuit (patched copy at tt, -33.5 dB, which passes), so the entry names tx_k.
   * - R10
     - The model bench refits a faulted netlist, so model and transistors move
       together.
     - medium
     - The fault names tx_gain, and the model bench prints its fitted TX gain.
     - faults check. TX gain keeps about 12 dB of margin at its worst corner, so halving stage 2's TX emitters cannot fail tx_gain. The fault stage2_half_emitters names tx_k instead, and the model bench prints the block and fitted figures that move (review row C8).
   * - R11
     - The sleep figure ignores the sequencer's flops, about 10 uA each at
       500 MHz.
     - medium
     - The sleep figure includes the logic current and says where it comes
       from.
     - sleep bench prints vcc, vddh and logic currents apart. Met as a printed figure: 653 uA at tt and 85 C, of which the sequencer cells draw 49 uA (sim sleep). The stretch row prints unmet.
   * - R12
     - npn13G2 self-heating stalls at zero current and at -40 C, exactly where
       the sleep and cold modes runs start.
     - medium
     - The cold modes deck and the sleep deck are run first as smoke runs.
     - make smoke. Both cold modes runs and the sleep runs at 85 C finished at every corner with no stall on the extracted core (sim modes, sim sleep). The same decks on the core's schematic, which has lost its wire loads, stop in the first nanosecond (Design notes, Benches and scripts).
   * - S1
     - Each tank half had the series R of Q 12 on its own inductance, which
       gives a differential Q of 12 x 1.7 = 20.4 and flatters gain, noise
       and compression.
     - high
     - Each half carries 2 pi f0 L (1 + k) / 12, so the differential Q is 12
       at 28 GHz.
     - tank bench and tests/test_ind_ct.py. Fixed in cells/ind_ct.sp. The project rows tank_q_low and tank_q_high hold the four tanks' differential Q within 2% of 12 at every corner (sim tank, 12.00 at every corner with the present 188, 100, 74 and 253 pH), and tests/test_ind_ct.py checks the same on the bare model.
   * - S2
     - Common-mode stability rested on an ideal AC ground at the coil centre
       taps. A tap lead of 84 pH moves the common-mode resonance onto 28 GHz.
     - high
     - ind_ct has a tap lead inductance, each tap has cap_cmim decoupling to
       vss, and the benches feed vcc through a stated supply inductance.
     - sparam (common-mode K and delta) and cmkick with the tap and supply
       inductance in place. Fixed. A shared tap node then oscillated near 39 GHz in common mode, so each tap also got its own rppd feed (Design notes). The README states the 100 pH supply and ground limits.

The level-shift delay at slow_cold could not be worked by hand. The modes bench measures it at 0.45 ns at tt, 0.55 ns at slow_cold and 0.65 ns at slow_hot, inside the 0.8 ns budget (sim modes).

Review of the first cut
-----------------------

The first cut was read as netlists and run at the corners named in each
case. The findings below were met on the schematic before the core was
drawn, then run again on the extracted core. "Extraction" means every locked
row simulated the Magic extraction of the drawn core at all four corners
(`signoff sim signoff/rostrx.toml BENCH --corner C`, collected in the
results table of the README).

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 27 30

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run, and status
   * - C1
     - Common-mode stability rested on an ideal macro ground. With vss fed
       like vcc, TX common-mode K at fast_cold fell to 0.46 near 47 GHz and
       RX to 1.02.
     - high
     - Every RF, modes, power and sleep bench feeds vss through 100 pH and
       0.2 ohm, with every source returning to the bench ground. The pairs'
       emitter degeneration rose to 320 ohm an emitter in TX and 240 in RX,
       with the references degenerated alike (Design notes, Common-mode loop
       through the vss feed). The README states both feed limits.
     - sparam, cmkick and modes at every corner with the vss feed.
       Met on the extracted core: on the present circuit K 2.72 at slow_hot, the least, and cm_decay 98.2 dB or more at every corner (sparam and cmkick in the CI run on 4d4e3b2). The 1.5 margin on K is met.
   * - C2
     - modes drove -30 dBm, past compression, so its settled gains were
       0.9 and 2.5 dB below sparam's.
     - high
     - modes drives -55 dBm available, more than 20 dB below the input
       compression point at fast_cold. The -30 dBm run is `make largemodes`.
     - modes and sparam at every corner, settled gains within 0.5 dB.
       Met: on the present circuit settled TX and RX gains within 0.37 dB of sparam at every corner, the largest difference TX at slow_hot and slow_cold (modes and sparam in the CI run on 4d4e3b2). The solver had to change for it (Design notes, Benches and scripts).
   * - C3
     - The modes bench took about 16 CPU-minutes a run and timed out at
       30 minutes on a busy machine.
     - high
     - The final gain is read 21 ns after each edge, the 10 ns row plus
       the settling script's 10 ns in-band hold and one more, the lead-in is
       5 ns, and the run is 48 ns instead of 132 ns. `make longmodes`
       records the 60 ns window at slow_hot and slow_cold.
     - Met. A modes run is 60.3 ns since it starts powered down and waits for the wake count, and with the sequencer's RTL in d_cosim it takes 345 CPU-s at tt and 348 s of wall time at most in CI, 19% of its 30-minute limit and about a third of the first cut. With the kit cells it took 1023 CPU-s at tt (Design notes, Modes run time with the wake count). With the final gain read 60 ns after each edge (make longmodes, 1,030 to 1,050 CPU-s each, with the 25 ns window on an earlier circuit and not rerun since), the TX and RX final gains moved by -0.006 and +0.004 dB at slow_hot and by -0.011 and +0.002 dB at slow_cold, and both settling times were unchanged.
   * - C4
     - An ideal delay (d_cosim bridges) stood between the sequencer and the
       analog blocks.
     - medium
     - modes ran the sequencer's kit-cell netlist, as power and sleep do.
       Since the wake count (E5) the modes bench in CI runs the RTL in
       d_cosim again, for CPU, with the slow Liberty clock-to-output at
       every corner. Its bridges stand before the macro's own kit buffers,
       not between analog blocks. The kit-cell run is `make gatemodes`.
     - With the kit cells, clock-to-pin was 0.14 ns at fast_cold to
       0.27 ns at slow_hot (sim modes, before the wake count). With the RTL
       in d_cosim it is 0.71 ns at every corner (modes in CI). make
       gatemodes at tt and slow_cold: pd_wake 20.2 and 20.8 ns, sleep to TX 4.20 and 4.80 ns and TX to RX 7.45 and 8.13 ns at tt and slow_cold, 0.39 to 0.46 ns under the d_cosim runs of CI, with clock-to-pin 0.36 and 0.50 ns (make gatemodes on 4d4e3b2).
   * - C5
     - OP1dB was 0.44 dBm at fast_cold, and stage 2's peak Vce was near
       BVCEO with no row holding it.
     - medium
     - Stage 2 at Nx = 20 with a lower load line and a 10 ohm ant feed
       (Design notes, Compression at the cold corners). The project row
       stage2_vce_peak holds the peak Vce up to 3 dB of compression at or
       under 1.4 V, the BVCEO minimum of the SG13G2 Process Specification,
       Rev. 1.2, section 3.1.
     - compression at every corner. On the present circuit OP1dB is 0.97, 1.00 and 1.04 dBm at slow_hot, slow_cold and fast_cold, above the 0 dBm row but short of the +2 dBm margin there, mostly for the ant loading of the port match (Design notes, Return loss over the corners). Peak Vce up to 3 dB of compression is 1.378 V at fast_cold at most, under 1.4 V at every corner (compression in the CI run on 4d4e3b2).
   * - C6
     - tx_to_rx was 9.34 ns at slow_hot, with no margin for extraction.
     - medium
     - Line followers, sinks and drain switches doubled, reference followers
       scaled to keep their ratio.
     - modes at every corner. Met: tx_to_rx is 8.02 ns at slow_hot at most on the present circuit (sim modes).
   * - C7
     - The headline isolation came from exact symmetry.
     - low
     - Until the core was drawn the stage carried 1 fF on each crossing. The
       extraction now carries the drawn crossings, and the mismatch worst
       case is quoted beside the corner figure.
     - sparam with 20 mismatch samples. With the estimated crossings, the schematic of an earlier state (stage 2 at Nx = 16, before the drawing) gave -74.0 and -68.0 dB at tt and -54.4 and -54.7 dB worst over the mismatch samples. On the extraction of the present circuit: -80.0 and -95.1 dB at tt, -73.2 dB (TX, slow_hot) at the worst corner, and -64.3 and -63.0 dB worst over the 20 mismatch samples at tt (sim sparam).
   * - C8
     - The half-emitter model fault cannot fail tx_gain.
     - medium
     - The fault draws and netlists stage 2's TX devices at Nx = 10 against
       the Nx = 20 idle RX pair, and names tx_k, the row that it fails. The
       model bench prints the block and fitted figures before its checks, so
       the model figure that moves is printed.
     - On the first drawn core, on a patched copy after make gds, whose LVS matched with 10 and 20 emitters: tx_k is -75.1 at tt and -57.4 at fast_cold against 1.71 and 1.52 clean, and rx_s22 is +1.7 dB at tt (sim sparam). tx_op1db still passes, 3.43 dBm at tt and 5.20 dBm at slow_hot against 4.09 and 1.50 dBm clean (sim compression), with the pair's emitter and injection resistors at their Nx = 20 sizes. The model bench stops on the patched copy because the fitted RX ant port conductance turns negative, -1.31 mS at tt against 4.75 mS clean and -0.20 mS at slow_hot, so model_agreement is not measured. Before it stops it prints the block TX gain, 24.91 against 30.25 dB, the fitted TX ant port conductance, 39.9 against 10.2 mS, and the fitted TX OP1dB, 2.70 against 3.67 dBm at tt (3.93 against 1.89 dBm at slow_hot) (sim model). The faults check of CI's make signoff caught it on tx_k at every corner, -120.7 at slow_cold to -57.4 on the extraction. With the unit devices and the port match the patch draws each stage 2 TX device as units of 2, 3, 2 and 3 emitters in netlist and layout together, and CI's faults check on commit 1c8935b caught it on tx_k at every corner, -19.0 at fast_cold the worst (-10.2 the least negative).

Review of the drawn and extracted design
----------------------------------------

The landed design was run at its limits: mismatch at the worst corner,
strong RX input, a mismatched antenna and the return loss over the corners,
with a new user's reading of the model and the plots. D4 to D6 concern
power-up, the loss of vcc and a grounded reference pin, and are taken up
with the power-down mode.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 27 30

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run, and status
   * - D1
     - Neutralization under mismatch. One sample of 20 at tt had TX S22 of
       -2.4 dB, and at fast_cold K fell to 1.41 against the 1.5 margin. The
       kit draws one area factor an npn13G2 instance whatever its Nx.
     - medium
     - Each matched device is four units, interleaved T R R T T R R T with
       its neutralizing partner in each half of the layout (Design notes,
       Neutralization under mismatch).
     - Rows tx_k_mismatch and rx_k_mismatch (K at least 1 in each of 20
       samples at tt and fast_cold) and four stretch rows of return loss
       over the same samples, on sparam. Met: K is 2.78 or more in every
       sample at both corners (sparam in the CI run on 4d4e3b2). signoff's
       extraction joins the four units of a device into one instance, so
       the extraction still draws one factor a device and TX S22 reaches
       -7.3 dB at tt (-5.9 dB at fast_cold); that part stays open in
       signoff/pending with a reason starting 'tool:'. The units' own draws
       run on the core's schematic in CI (make unitmismatch): TX S22 is
       -8.5 dB at worst at tt and -6.6 dB at fast_cold, and K 2.69 or more (CI run on 4d4e3b2). The planted faults
       follow the units and are caught (CI).
   * - D2
     - A strong RX tone at ant took the RX pairs past 1.4 V from about
       -18 dBm, and turned the idle stage 2 TX pair on.
     - high
     - Feeds of 120 ohm at com and 50 ohm at mid held every pair under
       1.4 V up to 0 dBm, but the RX line then settled 2 ns later and TX to
       RX took 10.6 ns at slow_cold, so they were not kept (Design notes,
       RX overdrive at ant and TX to RX too slow). A diode clamp on mid into
       a PTAT-tracking node held the row at every corner (1.348 to 1.384 V)
       but idled too near its threshold at fast_cold, where one mismatch
       sample's RX gain fell to 9.97 dB, so it was not kept either. The
       datasheet declares the RX input that every pair withstands.
     - rx_overdrive at every corner, with rows on the peak Vce of every
       pair up to -10 dBm and on the gain recovery. Recovery met (0.36 ns at
       most). Peak Vce not met: 1.786 V at tt and 1.841 V at fast_cold at -10 dBm (CI run on 4d4e3b2); every pair stays
       under 1.4 V up to -18.7 dBm at tt and -22.2 dBm at fast_cold, which the datasheet declares
       (sim rx_overdrive). Open in signoff/pending.
   * - D3
     - Into VSWR 2 at ant stage 2 reached 1.475 V at tt and 1.496 V at
       fast_cold up to 3 dB of compression.
     - high
     - The port match lowers the ant load line (1.2 kohm across ant, a
       second resonator at the ant pins). The datasheet states the VSWR
       and drive covered.
     - loadpull at every corner, four phases of VSWR 2, with a row up to
       the 1 dB drive and a stretch row up to the 3 dB drive. Met up to the
       1 dB drive (1.361 V at fast_cold at most); up to the 3 dB drive 1.428 V at tt and 1.521 V at fast_cold (CI run on 4d4e3b2), open in
       signoff/pending (sim loadpull).
   * - D4
     - With en and tx high through power-up at tt, vkb charged at 50 uA into
       1 pF for 40 to 60 ns, G_tx reached 3.2 V and stage 2 drew 57 mA for
       over 30 ns. With vcc first the sequencer released the TX line as
       vddh rose, and at slow_cold with 1 us ramps stage 2 drew 3.04 times
       its settled current.
     - medium
     - vkb is fed from vddh through 18 kohm (about 50 uA) onto 0.5 pF, so
       it starts in about 10 ns, and the mirror's gates are driven by
       followers. pd and rst_n load a wake count of eight cycles that holds
       the lines down after the release. The datasheet asks for rst_n low
       (or pd high) until both supplies are up, in either order.
     - Row powerup_stage2_peak, at tt and slow_cold in both supply orders
       with 1 us ramps and reset 10 ns after the second: 1.017 and 1.019 at tt and 1.007 at slow_cold in both orders, with the TX line within 3 mV 23.8 to 24.4 ns after the release; met (powerup in
       CI). vkb is within 3 mV 6.3 to 13.0 ns after bias_on rises (sim
       biasstep at each corner).
   * - D5
     - With vcc lost and vddh up in TX at tt, the level-shifter latches kept
       their state, the TX line stayed released, vddh drew 6.6 mA and
       2.4 mA flowed back into vcc.
     - medium
     - Each shifter has a weak PMOS from vddh to setn and an NMOS from set
       to vss gated by setn, so it falls to off without vcc and draws
       nothing when off. The bias_on shifter falls to off too, so vcc loss
       powers the bias generator down.
     - Rows vccloss_lines, vccloss_vddh and vccloss_vcc_current at tt and
       slow_hot (lines at most 0.1 V, vddh at most 20 uA, the vcc pin at
       most 10 uA): lines 0.18 and 0.26 uV, vddh 5.1 and 6.2 uA, the vcc pin 1.2 and 2.0 uA at tt and slow_hot; met (vccloss in CI).
   * - D6
     - With the iref pin grounded the diode took 18 uA and stage 2 drew
       26 mA a device at tt.
     - medium
     - Not fixed. With the gate followers the short current is the diode's
       drain voltage over the 60 kohm cascode resistor, and a larger
       resistor would take the pin below the sink's compliance at slow_hot
       (Design notes, Grounded iref pin). The datasheet says that the pin
       must not be pulled to vss.
     - irefshort at tt and fast_cold: the pairs draw 2.6 to 2.7 times
       their currents at tt and 3.8 to 4.6 times at fast_cold in TX, and
       vcc 61.2 and 74.0 mA (sim irefshort). Open in signoff/pending.
   * - D7
     - The model and the plots were hard to use as a new user.
     - low
     - The README names every model file by its path and states the gain
       definition once; the model bench prints the model's gains first;
       the plots carry the specification's limits, an in-band return-loss
       panel of both modes at every corner, and both OP1dB definitions,
       named. make runs the benches side by side.
     - Read as a new user would, and the README's model snippet was run
       from build/ with the card fitted at tt (ngspice .ac, 24.7 dB from
       the com port voltage to the ant voltage into 100 ohm). make at tt
       took 11 min 43 s on 8 cores, the modes run alone 702 s of it.

Review of the power-down plan
-----------------------------

The plan's power states (a power-down mode under 10 uA with a defined wake,
the clock held at the macro's input, a wake count loaded by pd and reset)
were reviewed as the plan was, and each finding's run is below.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 27 30

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run, and status
   * - E1
     - A clock gate that closes on en low or pd high removes the edge that
       must act: from TX_ON with en falling the chain stays in TX, pd seen
       only through D is never seen, and reset released in sleep with the
       clock gated loses two edges.
     - high
     - pd clears every flop asynchronously and loads the count, as rst_n
       does, and the clock is held only while pd is high. The flops' clock
       is not gated in sleep: the gate would save most of the sequencer's
       100 uA of a sleep current near 1 mA and add a flop and an enable
       path (Design notes, Sleep clock).
     - Sequencer testbench cases: en low from each state, pd of one and of
       many cycles in each state and in the break, pd rising with clk low,
       reset in sleep followed by en, reset in the middle of the count
       (sequencer in CI, 0 failures); the logic bench at tt, slow_hot and
       fast_cold on the kit cells.
   * - E2
     - Cutting the mirror's diode or its gates made the wake from
       power-down 0.76 to 1.9 us at slow_cold, and cutting only below the
       x100 drain 280 to 410 ns.
     - high
     - The diode keeps iref in power-down and no gate goes to a rail. While
       the bias runs, matched followers drive the diode's and the x100's
       gates from the diode's drain, so the x100's kick at a restart lands
       on a follower and not on the diode's loop; in power-down the diode is
       a plain diode again and the x100's gate rests on it. The output
       cascode has its own bias branch, cut in power-down.
     - biasstep with 200 ns of power-down and tx_bias 20 ns after bias_on:
       the x100 is within 1.21, 0.85, 1.59 and 0.50% of its settled current
       (tt, slow_hot, slow_cold, fast_cold) (sim biasstep). Row pd_wake
       (at most 500 ns at every corner): 20.7, 21.2, 21.2 and 20.2 ns at tt, slow_hot, slow_cold and fast_cold; met, and under the 200 ns aimed at (modes in CI).
   * - E3
     - A latch clock gate alone breaks the 10 uA budget: its clock pin and
       internal clock inverters draw 7 to 10 uA at 500 MHz, beside the
       diode's 6 uA.
     - high
     - A static OR (sg13g2_or2_1) holds the clock high at the sequencer's
       input while pd is high. Its enable is timed in the flow against the
       clock's high phase.
     - Row pd_current (at most 10 uA at 85 C at every corner, both rails and
       the sequencer, the bench's clock driver apart): 6.58, 6.49, 6.49 and 6.95 uA at tt, slow_hot, slow_cold and fast_cold, 5.97 uA of it in the diode; met (powerdown in
       CI). The flow's slack includes the OR's check (flow in CI).
   * - E4
     - If reset clears the count, a reset soon after pd falls releases a
       line on a mirror still off. If reset loads it, every bench that
       starts from reset waits for it.
     - medium
     - Reset loads the same count as pd. The mirror's restart is short
       enough for a count of eight cycles, and the benches that start from
       reset wait 12 ns more for it.
     - Sequencer testbench case with reset in the middle of the count
       (sequencer in CI). The modes bench starts powered down and in reset
       and checks that no line rises before the wake edge and that each
       measuring window lies in its mode (modes in CI).
   * - E5
     - The wake count and the power-down logic grew the sequencer from 18
       to 32 cells, and a modes run with its kit cells took 1023 CPU-s at
       tt against 345 CPU-s with its RTL in d_cosim, which would have taken
       CI well past its 100 CPU-minutes.
     - medium
     - The modes bench runs the RTL in d_cosim with the slow Liberty
       clock-to-output at every corner. The kit cells run with the analog
       chain in the sleep, power, power-down, vcc-loss and power-up benches
       in CI, and in `make gatemodes`.
     - make gatemodes at tt and slow_cold: pd_wake 20.2 and 20.8 ns, sleep to TX 4.20 and 4.80 ns and TX to RX 7.45 and 8.13 ns at tt and slow_cold, 0.39 to 0.46 ns under the d_cosim runs of CI, with clock-to-pin 0.36 and 0.50 ns (make gatemodes on 4d4e3b2).
