# rostrx

rostrx is a 28 GHz neutralized bi-directional amplifier for one element of a
5G NR dual-polarized phased-array beamformer, a hard macro on IHP SG13G2. One
chain of two stages carries the TX signal from the beamformer side (com) to
the antenna side (ant) and the RX signal back through the same transistors
and the same tanks. Each stage holds two equal npn13G2 differential pairs,
one biased for TX and one for RX, cross-coupled so that the idle pair's
base-collector capacitance cancels the active pair's (Pang et al., "A 28-GHz
CMOS Phased-Array Beamformer Utilizing Neutralized Bi-Directional Technique
Supporting Dual-Polarized MIMO for 5G NR", IEEE JSSC 2020, Section III-A).
An sg13_hv bias generator steers a PTAT reference into the TX or the RX
reference, line drivers release the bias lines, and a mode sequencer on the
500 MHz beamformer clock puts a two-cycle break between modes and a sleep
state in which every pair is off.

```
          rostrx_core (drawn)
 com_p/n ─Cs─┬─ stage 1 ─┬─ stage 2 ─┬─Cs─┬─ ant_p/n
            Lcom        Lmid        Lant  Lantp      centre-tapped, Q 12, each tap fed through its own rppd
               btx, brx bias lines to both stages
                     ▲                 ▲
          rostrx_linedrv (TX)   rostrx_linedrv (RX)
                     ▲ G_tx            ▲ G_rx
                     rostrx_bias ◄── iref (PTAT, 5 uA at 27 C)
                          ▲ tx_bias, tx_on, rx_bias, rx_on through kit buffers and rostrx_shift
                     rostrx_seq ◄── clk (500 MHz), rst_n, pd, en, tx
```

Stage 1 has Nx = 4 and stage 2 Nx = 20 in each device, both at 0.5 mA an
emitter in TX and 0.25 mA in RX. Each pair shares one emitter resistor of
320 ohm an emitter in TX and 240 ohm in RX, which degenerates the common
mode, and the references carry the same degeneration so that the pairs run
at their density.

## Results

The datasheet (doc/datasheet.md) gives each figure's minimum, typical
and maximum over the corners, the model's figures and the plots.

Every locked row simulates the Magic extraction of the drawn core
(capacitance only), with the rest of the top cell as a schematic. Each
figure below is from the CI run of `.ci/run` on commit 4d4e3b2, at the
four corners (tt, slow_hot, slow_cold, fast_cold), with the bench named in
the table, and gives the figure at tt and the worst of the four. The mismatch rows are the worst of 20 fixed-seed
samples. Gains are transducer gains between 100 ohm differential
terminations.

| row | limit | tt | worst | bench |
| --- | --- | --- | --- | --- |
| TX gain at 28 GHz | at least 14 dB | 25.9 dB | 21.7 dB (slow_hot) | sparam |
| RX gain at 28 GHz | at least 12 dB | 20.0 dB | 18.4 dB (slow_hot) | sparam |
| TX reverse isolation, 26.5 to 29.5 GHz | at most -30 dB | -80.0 dB | -73.2 dB (slow_hot) | sparam |
| RX reverse isolation, 26.5 to 29.5 GHz | at most -30 dB | -95.1 dB | -90.9 dB (fast_cold) | sparam |
| TX K, least of dd and cc, 1 to 80 GHz | at least 1 | 2.86 | 2.78 (slow_hot) | sparam |
| TX delta, largest of dd and cc | at most 1 | 0.776 | 0.776 | sparam |
| RX K | at least 1 | 2.78 | 2.72 (slow_hot) | sparam |
| RX delta | at most 1 | 0.776 | 0.776 | sparam |
| common-mode ring decay after 10 ns | at least 20 dB | 98.3 dB | 98.2 dB (fast_cold) | cmkick |
| bias loop phase margin | at least 45 deg | 89.2 deg | 89.0 deg (slow_hot) | biasloop |
| RX noise figure at 28 GHz | at most 6.5 dB | 4.15 dB | 4.71 dB (slow_hot) | noise |
| TX output 1 dB compression | at least 0 dBm | 2.94 dBm | 0.97 dBm (slow_hot) | compression |
| stage 2 peak Vce up to 3 dB of compression (project row) | at most 1.4 V | 1.280 V | 1.378 V (fast_cold) | compression |
| peak Vce of every pair, RX tone at ant up to -10 dBm (project row) | at most 1.4 V | 1.786 V | 1.841 V (fast_cold), not met | rx_overdrive |
| RX gain within 1 dB after that tone (project row) | at most 5 ns | 0.25 ns | 0.36 ns (slow_hot) | rx_overdrive |
| stage 2 peak Vce into VSWR 2 at four phases, up to the 1 dB drive (project row) | at most 1.4 V | 1.261 V | 1.361 V (fast_cold) | loadpull |
| sleep to TX, gain within 1 dB | at most 10 ns | 4.66 ns | 5.20 ns (slow_hot, slow_cold) | modes |
| TX to RX with the break | at most 10 ns | 7.91 ns | 8.55 ns (slow_hot) | modes |
| power-down to TX, from the edge that samples pd low (project row) | at most 500 ns | 20.7 ns | 21.2 ns (slow_hot, slow_cold) | modes |
| TX power, both rails, tt only | at most 40 mW | 34.8 mW | | power |
| power-down current at 85 C, both rails and sequencer (project row) | at most 10 uA | 6.58 uA | 6.95 uA (fast_cold) | powerdown |
| higher line after vcc falls to 0 V in TX, tt and slow_hot (project row) | at most 0.1 V | 0.18 uV | 0.26 uV (slow_hot) | vccloss |
| vddh current after vcc falls, tt and slow_hot (project row) | at most 20 uA | 5.1 uA | 6.2 uA (slow_hot) | vccloss |
| vcc pin current after vcc falls, tt and slow_hot (project row) | at most 10 uA | 1.2 uA | 2.0 uA (slow_hot) | vccloss |
| largest stage 2 current through power-up over its settled value, each supply order, tt and slow_cold (project row) | at most 1.5 | 1.017 | 1.019 (tt, vddh first) | powerup |
| mode controls in each measuring window of sleep, power and power-down (six project rows) | as the row | met | met | sleep, power, powerdown |
| settled TX gain, whole circuit in transient | at least 14 dB | 25.5 dB | 21.4 dB (slow_hot) | modes |
| settled RX gain, whole circuit in transient | at least 12 dB | 19.9 dB | 18.2 dB (slow_hot) | modes |
| TX gain, mismatch, tt | at least 14 dB | 24.1 dB | | sparam |
| RX gain, mismatch, tt | at least 12 dB | 18.5 dB | | sparam |
| TX isolation, mismatch, tt | at most -30 dB | -65.5 dB | | sparam |
| RX isolation, mismatch, tt | at most -30 dB | -64.3 dB | | sparam |
| TX K, mismatch at tt and fast_cold (project row) | at least 1 | 2.84 | 2.79 (fast_cold) | sparam |
| RX K, mismatch at tt and fast_cold (project row) | at least 1 | 2.78 | 2.78 (tt) | sparam |
| tank differential Q at 28 GHz, four tanks (project row) | 11.76 to 12.24 | 12.00 | 12.00 | tank |
| core TX isolation with its tanks (core configuration) | at most -30 dB | -80.3 dB | -75.2 dB (slow_hot) | core_sparam |
| sequencer testbench failures | 0 | 0 | | sequencer (RTL in Icarus) |
| unknown outputs after reset | 0 | 0 | | sequencer (RTL in Icarus) |
| model against transistors, TX gain at 28 GHz | at most 1 dB | 0.31 dB | 0.40 dB (slow_hot) | model |
| routed sequencer, routing and antenna violations | 0 | 0 | | flow |
| routed sequencer, slow corner slack, 5% derate | at least 0 ns | 0.032 ns | | flow |
| routed sequencer, fast corner slack, 5% derate | at least 0 ns | 0.050 ns | | flow |
| S11, S22 in band, TX then RX (stretch) | at most -10 dB | -13.0, -14.9, -19.2, -12.1 dB | -10.8 (slow_hot), -10.5 (fast_cold), -14.3 (slow_hot), -10.3 dB (slow_cold) | sparam |
| the same, worst of 20 mismatch samples at tt and fast_cold (stretch) | at most -10 dB | -12.3, -7.3, -17.8, -8.8 dB | -12.3 (tt), -5.9 (fast_cold), -13.7 (fast_cold), -8.2 dB (fast_cold) | sparam |
| stage 2 peak Vce into VSWR 2, up to the 3 dB drive (stretch) | at most 1.4 V | 1.428 V | 1.521 V (fast_cold) | loadpull |
| sleep current at 85 C (stretch) | at most 10 uA | 1011 uA | 1062 uA (fast_cold) | sleep |

The power-down rows are held at 85 C at every corner, the vcc-loss rows at
tt and slow_hot, the power-up row at tt and slow_cold in both supply
orders, and the power rows at tt. Everything that misses is in
signoff/pending with its reason: the RX overdrive row, three stretch rows,
the bound on the mirror current with the iref pin grounded (review case
D6), and the mismatch of the unit devices on the extraction, where signoff
joins the four units of each device into one instance (a 'tool:' row). The
units' own mismatch runs on the core's schematic in CI (`make
unitmismatch`), where TX S22 is -8.5 dB at worst at tt and -6.6 dB at
fast_cold over the 20 samples and K 2.69 or more.

The core's row comes from `signoff run signoff/rostrx_core.toml`, which
also holds the core to DRC in the kit's deck and to LVS. `.ci/run` on
commit 4d4e3b2, from a clean clone with an empty HOME, took 18 min 25 s
and 116 CPU-minutes (user and system time of the whole run) on 8 cores.
It ended SIGNOFF OPEN for signoff/rostrx.toml, with only the RX overdrive
row failing (it is in signoff/pending), and SIGNOFF PASS for
signoff/rostrx_core.toml. The planted faults were caught: the RX collector
swap took tx_k to -2.06 at worst and the half-emitter fault to -19.0, both
on the extraction, and the sequencer's one-cycle break gave 121 testbench
failures. The 116 CPU-minutes are 16 over the 100 that CI aims at. The
modes runs now take 22.7 CPU-minutes in all with the sequencer's RTL in
d_cosim, against 45.7 before, but every bench with the whole top cell runs
about 40% longer a step, because the fifth control path and the bias
generator's restart added about a third to the top cell's MOS devices
(compression at tt took 172 against 115 CPU-s on the same machine, with
the same 4,008 timepoints and 12,024 iterations in its first 4 ns), and the
power-down, vcc-loss and power-up benches add 15 CPU-minutes. cmkick and
loadpull took 18.6 and 18.5 CPU-minutes. signoff's own table labels the
rows of a configuration of kind models "on the schematic", while each run's
cells.spice records that rostrx_core was extracted by Magic. The
whole-circuit transient rows read the settled gain 21 ns after each edge
with a -55 dBm tone.

The sleep figure is the sum of vddh (962 uA: the mirror and its dump, the
two gate followers, the output cascode's bias and the vkb branch), vcc
(-51 uA, the vkb diode's return into vcc) and the sequencer's own cells
(100 uA), at tt and 85 C (CI). The logic current is simulated, with the
sequencer as its Yosys netlist of kit cells, the 500 MHz clock running
and en low, on a supply of its own. The current that the bench's clock
driver spends on the clock pin is printed apart and not counted. The
power and power-down benches count the sequencer's cells in the same way.

### Matched ports and limits

Both ports are matched to 100 ohm across 26.5 to 29.5 GHz in both modes at
every corner, with the excess gain spent on loading. A 735 ohm load across
com outside the core, with the 1.16 kohm in the core, sets the com node's
real part in both modes. At ant, 1.2 kohm across the node and a second
centre-tapped resonator of Q 12 across the ant pins (a fourth inductor,
253 pH, whose tap also ties the pins to vss) widen the match over the
corners (Design notes, Return loss over the corners). The loading costs TX
output power: OP1dB holds the 0 dBm row by 0.97 dBm at slow_hot and misses
the project's +2 dBm margin at three corners.

A strong RX input takes the pairs past the 1.4 V BVCEO from -22.2 dBm at
ant at fast_cold (-18.7 dBm at tt), the RX maximum that the datasheet
declares. Tap feeds that drop the RX current held every pair under 1.4 V up
to 0 dBm, but slowed the RX line by 2 ns and took TX to RX over its 10 ns
limit at slow_cold, so the row at -10 dBm stays open (Design notes). Into
VSWR 2 at ant at any phase, stage 2 stays under 1.4 V up to the drive that
gives 1 dB of compression into 100 ohm.

### Power states

pd powers the macro down to 6.5 to 7.0 uA at 85 C (both rails and the
sequencer), of which the mirror's diode takes 6.0 uA, and a wake from it
takes 20.2 to 21.2 ns to TX gain within 1 dB, the eight-cycle wake count
and a wake from sleep (CI). Sleep keeps the mirror, its gate followers and
the sequencer's clock running for its 10 ns wake, and draws 0.98 to
1.06 mA at 85 C. The datasheet gives the state table.

### Power-up and loss of vcc

Each level shifter falls to off when vcc is lost with vddh up, through a
weak pull-up on one latch node that draws current only while the shifter
is on, and the bias_on shifter with it powers the bias generator down.
After vcc falls to 0 V in TX both lines sit under 1 uV, vddh draws 5.1 and
6.2 uA and the vcc pin 2.0 uA at most at tt and slow_hot (CI). The
power-up bench ramps each supply in 1 us, in both orders, with en and tx
high and reset released 10 ns after the second supply. vkb is fed through
a resistor and the mirror's gates through followers, so both start well
inside the wake count, and stage 2 peaks at 1.019 times its settled current
at worst (tt, vddh first) (CI); the datasheet asks for rst_n low, or pd
high, until both supplies are up, in either order. A grounded iref pin
raises the pairs' currents 2.6 times at tt and 4.6 times at fast_cold
(sim irefshort, a bench with no row), and no bound is built (review case
D6, open in signoff/pending).

### Crossed corners

Beyond the four corners that CI holds, `make crossed` ran every row's bench
and each block's shortest bench once at six crossings of the
specification's ranges (corners/crossed_corners.toml): slow and cold at the
high supplies, fast and hot at the low supplies, and the resistors and
capacitors against the transistors at each extreme, without mismatch
samples. Every row held at all six, and only the stretch rows missed, as at
the four corners. The least figures were TX gain 25.7 dB, RX gain 20.1 dB,
K 1.49 and OP1dB 1.87 dBm; the datasheet (Crossed corners) gives each
crossing and each row's worst figure with its place. CI runs none of these.
These runs predate the unit devices, the port match and the power-down,
and were not repeated after them.

### Design margins

Beyond the specification's limits the schematic and the extraction were
held to a set of margins. Each missed one is recorded with its attempts in the
design notes.

| margin | target | extraction, worst | status |
| --- | --- | --- | --- |
| K, differential and common mode | 1.5 or more | 2.72 (slow_hot), 2.78 over the mismatch samples | met at the four corners |
| common-mode ring decay | 40 dB or more | 98.2 dB (fast_cold) | met |
| TX output 1 dB compression | +2 dBm or more | 0.97 dBm (slow_hot), 1.00 dBm (slow_cold), 1.04 dBm (fast_cold) | missed at three corners, mostly for the ant loading of the match |
| RX noise figure | 5 dB or less | 4.71 dB (slow_hot) | met |
| TX to RX | 8.5 ns or less | 8.55 ns (slow_hot) | missed by 0.05 ns since the power-down change, with the slow Liberty clock-to-output at every corner |
| modes settled gains against sparam | within 0.5 dB | 0.37 dB (slow_hot and slow_cold, TX) | met |
| CPU time of one modes run | a third of the first cut's 16 minutes, and well under half of its limit on a busy machine | 345 CPU-s at tt with the RTL in d_cosim; 348 s of wall time at most in the last CI, 19% of its 30-minute limit | met |

## Layout

The core is drawn by layout/rostrx_core.py from the kit's PCells, and
`make gds` writes build/gds/rostrx_core.gds. It is 269.3 um by 79.6 um.
The p and n halves are mirrored about the centre line, with the vss spine,
the emitter resistors and the crossings on it. Each matched device is four
units (Nx 1 in stage 1, 5 in stage 2), and each half of a stage is one row
of units, T R R T T R R T along the chain, so that every active device
shares its centroid with the idle device that neutralizes it. Each coupling
capacitor sits over its units' bases with its injection resistor beside it.
The TX collectors cross to the other half at the stage centre, and the RX
collectors run back to their own node. The two line decoupling capacitors
sit left of com, out of the signal path. The picture below is drawn by
layout/rostrx_core_png.py from the built GDS (`make picture`).

![rostrx_core layout](doc/rostrx_core_layout.png)

## Ports

| port | type | function |
| --- | --- | --- |
| com_p, com_n | RF | 100 ohm differential, TX input and RX output |
| ant_p, ant_n | RF | 100 ohm differential, TX output and RX input |
| vcc | supply | stage and logic supply, 1.2 V (1.14 to 1.26 V) |
| vddh | supply | bias supply, 3.3 V (3.14 to 3.46 V) |
| vss | ground | |
| iref | analog input | PTAT reference current sunk by the user, 5 uA at 27 C |
| clk | digital input | 500 MHz beamformer clock |
| rst_n | digital input | asynchronous reset, active low |
| pd | digital input | 1 powers down; asserted asynchronously, released within 1.0 ns of a rising edge at the clk pin |
| en | digital input | 1 wakes the chain, 0 puts it to sleep, synchronous to clk |
| tx | digital input | 1 selects TX, 0 selects RX, synchronous to clk |

The analog top cell (cells/rostrx.sp) takes the sequencer's five outputs
(tx_bias, tx_on, rx_bias, rx_on and bias_on) on kit buffers and level
shifters. In the modes bench the sequencer runs as its RTL in d_cosim, with
the slow Liberty clock-to-output at every corner, because its netlist of
kit cells took three times the CPU of the whole analog chain there (Design
notes, Modes run time with the wake count). In the sleep, power,
power-down, vcc-loss and power-up benches its Yosys netlist of kit cells
(cells/rostrx_seq_gates.sp, generated by tools/synth_seq.sh) drives the
macro, so that its current and levels are simulated, and `make gatemodes`
runs the modes bench with the kit cells at tt and slow_cold.

vcc and vss must each reach the macro with no more than 100 pH and 0.2 ohm
of feed, as every bench assumes, with the RF ports returning to the board
ground beyond the vss feed. The common mode's stability was shown with both
feeds in place. Each tank tap has its own damped decoupling and its own
rppd feed, because three taps on one node made the chain oscillate in common
mode near 39 GHz (Design notes). The ant pins are tied to vss at DC through
the port-side resonator of the match.

## Sequencer

rostrx_seq samples en and tx, and the release of pd, on the rising edge of
clk. Its outputs are registered.

| output | function | cleared at once by |
| --- | --- | --- |
| tx_bias | mirror steered into the TX reference | pd, rst_n |
| tx_on | TX line released | pd, rst_n |
| rx_bias | mirror steered into the RX reference | pd, rst_n |
| rx_on | RX line released | pd, rst_n |
| bias_on | bias generator running | pd |

| transition | edge k | edge k+1 | edge k+2 |
| --- | --- | --- | --- |
| sleep to TX | tx_bias rises | tx_on rises | |
| TX to RX | tx_on, tx_bias fall | rx_bias rises | rx_on rises |
| any mode to sleep | both fall | | |

After any line falls, from a change of tx, en low, pd or reset, both lines
stay down for at least two full cycles.

pd and rst_n each load a wake count of eight cycles (WAKE_CYCLES in the
RTL), set by the bias generator's restart: 20 ns after bias_on rises the
mirror is within 0.5 to 1.6% of its settled current at the four corners
(sim biasstep). The count starts
at the first edge that finds pd low and rst_n high, and no reference may
rise before eight edges later. With en and tx held high through the count,
the sequence is as follows.

| event | edge | outputs |
| --- | --- | --- |
| pd rises | between edges | all five fall at once, and the flops' clock is held high |
| first edge that finds pd low | k | bias_on rises, the count starts |
| count running | k to k+7 | the four mode outputs stay low |
| count ended | k+8 | tx_bias rises |
| | k+9 | tx_on rises |

Reset acts in the same way but leaves bias_on alone, and its count starts
at the first edge after its release. The count is a Gray code in three
flops with a fourth flop for its end, which releases the mode state. Its
first two flops are also the reset release synchroniser.

In power-down a kit OR (sg13g2_or2_1) at the macro's clock input holds
every flop's clock high. Its one spurious edge, when pd rises with clk low,
finds every flop cleared by the same pd. The sequencer's kit cells drew
0.10 uA in power-down (sim logic at tt) and 100 uA in sleep with the clock
running (sim sleep at tt, 85 C). In sleep the clock is not gated. That
would save most of those 100 uA, but the mirror, its cascode bias and the
dump keep 663 uA on vddh in sleep (the same run), over 60 times the stretch
row whatever the logic does, and the gate would add a flop and its gates
to every whole-circuit run, where CPU time is the project's tightest
budget.

## Behavioural model

model/rostrx.va is a Verilog-A model of the macro between com and ant, for
system decks where the transistors are too slow. It is a two-port admittance
matrix for each mode, chosen by a mode terminal (TX above 0.6 V), with a
band-pass forward term around a tanh that sets the 1 dB compression point,
a reverse term and the port impedances. Every gain of the model and of its
bench is a transducer gain between 100 ohm differential terminations at com
and ant.

| file | what it is | made by |
| --- | --- | --- |
| model/rostrx.va | the model's source | committed |
| build/va/rostrx.osdi | the compiled model, for any x86-64 CPU | `make build` (OpenVAF) |
| build/signoff/rostrx.sim.model/spec/model/tt/model_card.inc | the card fitted at tt by the last model bench run | `signoff sim signoff/rostrx.toml model --corner tt` |
| build/model/model_card.tt.inc | the same card kept, with its parameters and records beside it | `make modelrecords` |

The model bench fits every parameter at its corner from .sp and held-tone
runs of the core-and-tanks block (the extracted core with its tanks, tap
feeds and port capacitors, biased by the bench's own references), runs the
fitted model and then the whole transistor chain at 28 GHz. It prints the
model's TX and RX gains first (model_tx_gain_db, model_rx_gain_db), then the
chain's and the errors, tx_gain_error_db being the row. The model follows
the block, not the whole chain. The block has the bench's own references in
place of the bias cell and line drivers and sits 0.3 dB under the chain at
tt, so that gap is nearly all of the 0.31 dB error there (sim model at tt).

In a deck of your own, with paths relative to the deck's folder (here
build/):

    .include model/model_card.tt.inc
    vmode mode 0 1.2                     ; 1.2 V for TX, 0 V for RX
    n1 com_p com_n ant_p ant_n mode rostrx_fit
    .control
    pre_osdi va/rostrx.osdi
    .endc

The model has no noise, no supplies and no time behaviour of the mode
change. Its figures in the datasheet are labelled as model figures.

## Routed sequencer

`make flow` (and the flow bench) takes rtl/rostrx_seq.sv through the kit's
stock OpenROAD flow for ihp-sg13g2 at 500 MHz in build/flow/, with the slow
and fast Liberty as its two corners and a 5% derate in flow/rostrx_seq.sdc.
It prints the routing DRC and antenna violations, the worst of setup and
hold at each corner (each timed in an OpenROAD session of its own Liberty
alone), the setup and hold slack of the clock hold OR's gating check, which
the worst figures cover, and the routed register count beside that of
cells/rostrx_seq_gates.sp. The flow's make lvs fails as installed and is
not used. The analog benches keep simulating the Yosys netlist of kit
cells, not the routed netlist.

## Using it

Two commands do all the set-up, from a clone on a machine that carries the
kit, ngspice, Icarus, Verilator, Yosys, KLayout with its Python module (in
$PYTHON_EXE), Magic, Netgen and signoff:

    make         # builds, then runs every bench at tt and prints the rows
    make test    # the measurement, sequencer and netlist tests

`make` installs the Python packages of requirements.txt into build/venv,
builds the sequencer's co-simulation library, draws the core's GDS and runs
each bench through `signoff sim`, side by side on every core (JOBS=N for
fewer), with a line as each bench ends and then every row as a table. The
whole-circuit modes run is the longest, so on 8 cores `make` took about
12 minutes (11 min 43 s wall and 29 CPU-minutes at tt, measured with the
modes window of 25 ns, before it was cut to 21 ns), and 2 cores need about
15 minutes. Other targets are:

| target | what it does |
| --- | --- |
| `make signoff` | every configuration in signoff/, as CI runs it |
| `make gds`, `make picture` | the core's GDS, and its picture in doc/ |
| `make corners` | every bench at every corner, side by side |
| `make unitmismatch` | the sparam bench on the core's schematic with 20 mismatch samples at tt and fast_cold, each unit device with its own draw; CI runs it |
| `make steps` | bias steps, the co-simulated and the gate-level sequencer at every corner |
| `make smoke` | the cold modes runs and the sleep run |
| `make longmodes` | modes with the final gain also read 60 ns after each edge, at slow_hot and slow_cold |
| `make largemodes` | modes with a -30 dBm tone, in compression, at every corner |
| `make gatemodes` | modes with the sequencer as kit cells, at tt and slow_cold |
| `make poweruptone` | the reset release at the end of power-up with a -55 dBm tone at com, and the time to TX gain within 1 dB, at tt |
| `make crossed` | every row's bench and each block's shortest bench at six crossed corners (corners/crossed_corners.toml), outside CI |
| `make netlist` | rewrites the gate-level sequencer after an RTL change |
| `make flow` | the sequencer through the stock OpenROAD flow, with its violations and slack |
| `make modelrecords` | the model fitted at tt, swept from 20 to 36 GHz, to saturation and with two tones, into build/model/ |
| `make plots` | the datasheet's plots in doc/, from signoff sim runs kept in build/runs/ |
| `make touchstone` | .s4p files of both modes at every corner in build/touchstone/ |

The project needs `signoff`, the sign-off tool installed on this machine.
It runs the benches at the specification's corners, with a 20-sample
mismatch run on gains and isolation, and holds every figure to the
specification's limits. signoff/rostrx.toml holds the locked rows, whose
benches simulate the extracted core, and signoff/rostrx_core.toml holds the
drawn core to DRC, LVS and its own isolation row. Only a run whose last line is SIGNOFF PASS is signed
off. A run that ends SIGNOFF OPEN has failed only on items listed in
signoff/pending, which CI prints and which holds every row and part of the
specification not met or not built yet.

## Layout of the repository

| folder | contents |
| --- | --- |
| cells/ | one SPICE subcircuit a block, with the reason for each size beside the device |
| rtl/ | the sequencer |
| cosim/ | the sequencer's d_cosim wrapper and its build script |
| benches/ | ngspice decks, one a bench, and the sequencer's command bench |
| meas/ | measurement scripts run after the decks |
| tests/ | pytest tests, the sequencer testbenches, cases and planted faults |
| signoff/ | the configuration, the locked limits and the pending list |
| corners/ | the crossed corners and the configurations that add them, for `make crossed` (not run by CI) |
| doc/ | datasheet, design review, design notes and plots |
| layout/ | the core's layout script and the script of its picture |
| model/ | the Verilog-A model |
| flow/ | the sequencer's stock flow script, its configuration and SDC |
| plots/ | the datasheet's plot scripts and the Touchstone writer |
| tools/ | the gate-level netlist generator, the bench sweeps and the model plot |
