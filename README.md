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
 com_p/n ─Cs─┬─ stage 1 ─┬─ stage 2 ─┬─Cs─ ant_p/n
            Lcom        Lmid        Lant        centre-tapped, Q 12, each tap fed through its own rppd
               btx, brx bias lines to both stages
                     ▲                 ▲
          rostrx_linedrv (TX)   rostrx_linedrv (RX)
                     ▲ G_tx            ▲ G_rx
                     rostrx_bias ◄── iref (PTAT, 5 uA at 27 C)
                          ▲ tx_bias, tx_on, rx_bias, rx_on through kit buffers and rostrx_shift
                     rostrx_seq ◄── clk (500 MHz), rst_n, en, tx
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
figure below is from `signoff sim signoff/rostrx.toml BENCH --corner C`, one
bench at one corner, with the bench named in the table. The extraction
columns give the figure at tt and the worst of the four corners (tt,
slow_hot, slow_cold, fast_cold). The schematic column is the core's
schematic at tt (`--schematic`), which has no wire loads now that the core
is drawn. The schematic column was not rerun after the com and mid feeds
that limit the RX swing, and gives no figure there. The transient benches stop on that schematic in the first
nanosecond with a timestep too small on an idle stage 1 device, while the
extraction runs cleanly (Design notes, Benches and scripts), so those
entries give no figure.

| row | limit | schematic, tt | extraction, tt | extraction, worst | bench |
| --- | --- | --- | --- | --- | --- |
| TX gain at 28 GHz | at least 14 dB | not rerun | 30.4 dB | 24.5 dB (slow_hot) | sparam |
| RX gain at 28 GHz | at least 12 dB | not rerun | 22.6 dB | 17.0 dB (slow_hot) | sparam |
| TX reverse isolation, 26.5 to 29.5 GHz | at most -30 dB | not rerun | -85.9 dB | -63.5 dB (slow_hot) | sparam |
| RX reverse isolation, 26.5 to 29.5 GHz | at most -30 dB | not rerun | -85.3 dB | -73.5 dB (slow_hot) | sparam |
| TX K, least of dd and cc, 1 to 80 GHz | at least 1 | not rerun | 2.58 | 2.37 (fast_cold) | sparam |
| TX delta, largest of dd and cc | at most 1 | not rerun | 0.99935 | 0.99947 (fast_cold) | sparam |
| RX K | at least 1 | not rerun | 2.73 | 2.52 (fast_cold) | sparam |
| RX delta | at most 1 | not rerun | 0.99934 | 0.99947 (fast_cold) | sparam |
| common-mode ring decay after 10 ns | at least 20 dB | stops | 99.6 dB | 77.5 dB (slow_hot) | cmkick |
| bias loop phase margin | at least 45 deg | no core in the bench | 75.5 deg | 73.3 deg (slow_cold) | biasloop |
| RX noise figure at 28 GHz | at most 6.5 dB | not rerun | 3.22 dB | 4.10 dB (slow_hot) | noise |
| TX output 1 dB compression | at least 0 dBm | stops | 3.72 dBm | 1.05 dBm (slow_hot) | compression |
| stage 2 peak Vce up to 3 dB of compression (project row) | at most 1.4 V | stops | 1.253 V | 1.328 V (fast_cold) | compression |
| peak Vce of every pair, RX tone at ant up to 0 dBm (project row) | at most 1.4 V | not run | 1.288 V | 1.368 V (fast_cold) | rx_overdrive |
| RX gain within 1 dB after the 0 dBm tone (project row) | at most 5 ns | not run | 0.25 ns | 1.61 ns (fast_cold) | rx_overdrive |
| stage 2 peak Vce into VSWR 2 at four phases, up to the 1 dB drive (project row) | at most 1.4 V | not run | 1.236 V | 1.334 V (fast_cold) | loadpull |
| sleep to TX, gain within 1 dB | at most 10 ns | stops | 4.88 ns | 6.16 ns (slow_hot) | modes |
| TX to RX with the break | at most 10 ns | stops | 9.52 ns | 10.48 ns (slow_cold), fails | modes |
| TX power, both rails, tt only | at most 40 mW | not rerun | 33.6 mW | | power |
| settled TX gain, whole circuit in transient | at least 14 dB | stops | 30.1 dB | 24.0 dB (slow_hot) | modes |
| settled RX gain, whole circuit in transient | at least 12 dB | stops | 22.5 dB | 16.5 dB (slow_hot) | modes |
| TX gain, 20 mismatch samples at tt | at least 14 dB | not rerun | 28.0 dB worst | | sparam |
| RX gain, 20 mismatch samples | at least 12 dB | not rerun | 19.8 dB worst | | sparam |
| TX isolation, 20 mismatch samples | at most -30 dB | not rerun | -61.2 dB worst | | sparam |
| RX isolation, 20 mismatch samples | at most -30 dB | not rerun | -63.0 dB worst | | sparam |
| tank differential Q at 28 GHz (project row) | 11.76 to 12.24 | 12.00 | 12.00 | run at tt only | tank |
| core TX isolation with its tanks (core configuration) | at most -30 dB | | | -91.6 dB (slow_hot), before the feed change | core_sparam |
| sequencer testbench failures | 0 | 0 | | | sequencer (RTL in Icarus) |
| unknown outputs after reset | 0 | 0 | | | sequencer (RTL in Icarus) |
| model against transistors, TX gain at 28 GHz | at most 1 dB | | 0.31 dB | 0.31 dB (tt) | model |
| routed sequencer, routing and antenna violations | 0 | 0 | | | flow |
| routed sequencer, slow corner slack, 5% derate | at least 0 ns | 0.039 ns | | | flow |
| routed sequencer, fast corner slack, 5% derate | at least 0 ns | 0.113 ns | | | flow |
| S11, S22 in band, TX then RX (stretch) | at most -10 dB | not rerun | -11.8, -20.0, -10.3, -7.7 dB | -8.2 (slow_hot), -14.0 (fast_cold), -6.8 (fast_cold), -6.1 dB (slow_hot) | sparam |
| stage 2 peak Vce into VSWR 2, up to the 3 dB drive (stretch) | at most 1.4 V | not run | 1.427 V | 1.492 V (fast_cold) | loadpull |
| sleep current at 85 C (stretch) | at most 10 uA | | 653 uA | 658 uA (fast_cold) | sleep |

The core's row comes from `signoff run signoff/rostrx_core.toml`, which
also holds the core to DRC in the kit's deck and to LVS. `.ci/run` on
commit 4a54c3a, from a clean clone with an empty HOME, took 673 s and
52 CPU-minutes (user and system time of the whole run) on 8 cores, gave the
same worst figures and ended SIGNOFF PASS for both signoff/rostrx.toml and
signoff/rostrx_core.toml, with only the stretch rows missed. The planted
faults were caught: the RX collector swap took tx_k to -2.67 at worst and
the half-emitter fault to -120.7, both on the extraction, and the
sequencer's one-cycle break gave 140 testbench failures. signoff's own table labels the rows of a configuration of kind
models "on the schematic", while each run's cells.spice records that
rostrx_core was extracted by Magic. The whole-circuit
transient rows read the settled gain 25 ns after each edge with a -55 dBm
tone, and their settled gains agree with sparam's within 0.52 dB at every
corner (0.42 dB before the com and mid feeds). With the final gain read 60 ns after each edge instead
(`make longmodes`), the TX and RX final gains moved by -0.006 and
+0.004 dB at slow_hot and by -0.011 and +0.002 dB at slow_cold, and both
settling times were unchanged to 0.1 ps.

The sleep figure is the sum of vddh (663 uA, the mirror, its cascode bias
and the dump), vcc (-59 uA, because the cascode bias diode returns 50 uA
from vddh into vcc) and the sequencer's own cells (49 uA) at tt. The logic
current is simulated, with the sequencer as its Yosys netlist of kit cells,
the 500 MHz clock running and en low, on a supply of its own. The 21 uA that
the bench's clock driver spends on the clock pin is printed apart and not
counted. The power bench counts the sequencer's cells in the same way.

In the modes bench at slow_hot, tx_bias reaches the macro pin 0.27 ns after
the sampling edge through the kit-cell sequencer, the level shifter adds
0.65 ns, and the TX line is within 3 mV of its final value 7.3 ns after the
edge. For TX to RX, rx_on reaches the pin 4.26 ns after the edge and the RX
line settles at 8.0 ns.

### Crossed corners

Beyond the four corners that CI holds, `make crossed` ran every row's bench
and each block's shortest bench once at six crossings of the
specification's ranges (corners/crossed_corners.toml): slow and cold at the
high supplies, fast and hot at the low supplies, and the resistors and
capacitors against the transistors at each extreme, without mismatch
samples. Every row held at all six, and only the stretch rows missed, as at
the four corners. The least figures were TX gain 25.7 dB, RX gain 20.1 dB,
K 1.49 and OP1dB 1.87 dBm; the datasheet (Crossed corners) gives each
crossing and each row's worst figure with its place. CI runs none of these. These runs predate the com and mid feeds that limit the RX swing and
were not repeated after them.

### Design margins

Beyond the specification's limits the schematic and the extraction were
held to a set of margins. Each missed one is recorded with its attempts in the
design notes.

| margin | target | extraction, worst | status |
| --- | --- | --- | --- |
| K, differential and common mode | 1.5 or more | 2.37 (fast_cold) | met at the four corners; the crossed corners were not rerun after the feed change |
| common-mode ring decay | 40 dB or more | 77.5 dB (slow_hot) | met |
| TX output 1 dB compression | +2 dBm or more | 1.05 dBm (slow_hot), 1.81 dBm (fast_cold) | missed at two corners |
| TX to RX | 8.5 ns or less | 10.48 ns (slow_cold) | missed, and the 10 ns row fails at slow_cold (Design notes) |
| modes settled gains against sparam | within 0.5 dB | 0.52 dB (slow_hot, TX) | missed after the feed change |
| CPU time of one modes run | a third of the first cut's 16 minutes | 396 CPU-s at tt, about 40% | missed |

## Layout

The core is drawn by layout/rostrx_core.py from the kit's PCells, and
`make gds` writes build/gds/rostrx_core.gds. It is 209.1 um by 73.8 um,
15,423 um2 as signoff measures it. The p and n halves are mirrored about the
centre line, with the vss spine, the emitter resistors and the crossings on
it. In each stage and half the TX device sits on the com side and the RX
device on the ant side, each coupling capacitor over its base with its
injection resistor beside it. The TX collectors cross to the other half at
the stage centre, and the RX collectors run back to their own node. The two
line decoupling capacitors sit left of com, out of the signal path. The
picture below is drawn by layout/rostrx_core_png.py from the built GDS
(`make picture`).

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
| en | digital input | 1 wakes the chain, 0 puts it to sleep, synchronous to clk |
| tx | digital input | 1 selects TX, 0 selects RX, synchronous to clk |

The analog top cell (cells/rostrx.sp) takes the sequencer's four outputs
(tx_bias, tx_on, rx_bias, rx_on) on kit buffers. In the whole-circuit,
power and sleep benches the sequencer's Yosys netlist of kit cells
(cells/rostrx_seq_gates.sp, generated by tools/synth_seq.sh) drives them, so
that its clock-to-output and its current are simulated. The RTL in d_cosim
is a cross-check only (`make cosimmodes`).

vcc and vss must each reach the macro with no more than 100 pH and 0.2 ohm
of feed, as every bench assumes, with the RF ports returning to the board
ground beyond the vss feed. The common mode's stability was shown with both
feeds in place. Each tank tap has its own damped decoupling and its own
rppd feed, because three taps on one node made the chain oscillate in common
mode near 39 GHz (Design notes). com is fed from vcc through 120 ohm, ant
through 10 ohm, and mid from the ant tap through 50 ohm. The com and mid
feeds drop the RX current, so that a tone of up to 0 dBm at ant keeps every
pair under the 1.4 V BVCEO.

## Sequencer

| transition | edge k | edge k+1 | edge k+2 |
| --- | --- | --- | --- |
| sleep to TX | tx_bias rises | tx_on rises | |
| TX to RX | tx_on, tx_bias fall | rx_bias rises | rx_on rises |
| any mode to sleep | both fall | | |

After any line falls, from a change of tx, en low or reset, both lines stay
down for at least two full cycles. Reset is asserted asynchronously and
released through a two-flop synchroniser.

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
alone) and the routed register count beside that of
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
each bench through `signoff sim`. Other targets are:

| target | what it does |
| --- | --- |
| `make signoff` | every configuration in signoff/, as CI runs it |
| `make gds`, `make picture` | the core's GDS, and its picture in doc/ |
| `make corners` | every bench at every corner |
| `make steps` | bias steps, the co-simulated and the gate-level sequencer at every corner |
| `make smoke` | the cold modes runs and the sleep run |
| `make longmodes` | modes with the final gain also read 60 ns after each edge, at slow_hot and slow_cold |
| `make largemodes` | modes with a -30 dBm tone, in compression, at every corner |
| `make cosimmodes` | modes with the sequencer RTL in d_cosim, at every corner |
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
