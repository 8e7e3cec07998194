Design notes
============

Failures met while building the first cut, each with its cause and fix.
Figures are from schematic runs at tt unless a corner is named.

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

Second analysis from a wrong operating point
   A second sweep in one ngspice session started with the inductor nodes at
   -0.08 V, so the baseline was still settling when the kick came. Every
   later analysis now starts with reset, after the alterparam that sets its
   mode.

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
   4 ns for the pairs, which G and the line follow at about 1 mV/K. This is
   open. A longer reference precharge or a reference with the pairs' thermal
   time constant would remove it.

Sequencer
---------

Reset release
   The state flops are released through a two-flop synchroniser, so a reset
   pulse shorter than a cycle still holds both lines down for at least two
   full cycles after it.

Benches and scripts
-------------------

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
