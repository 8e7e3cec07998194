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
          rostrx_core
 com_p/n ─Cs─┬─ stage 1 ─┬─ stage 2 ─┬─Cs─ ant_p/n
            Lcom        Lmid        Lant        centre-tapped, Q 12, each tap fed through 5 ohm
               btx, brx bias lines to both stages
                     ▲                 ▲
          rostrx_linedrv (TX)   rostrx_linedrv (RX)
                     ▲ G_tx            ▲ G_rx
                     rostrx_bias ◄── iref (PTAT, 5 uA at 27 C)
                          ▲ tx_bias, tx_on, rx_bias, rx_on through kit buffers and rostrx_shift
                     rostrx_seq ◄── clk (500 MHz), rst_n, en, tx
```

## Results at typical

Schematic transistors at tt (1.2 V, 3.3 V, 27 C), with estimated wire
loads and the 100 pH supply feed below. Each figure is from
`signoff sim signoff/rostrx.toml BENCH --corner tt`, with the bench named in
the table, and nothing here comes from an extracted layout or the model yet.

| row | limit | tt figure | bench (run) | source |
| --- | --- | --- | --- | --- |
| TX gain at 28 GHz | at least 14 dB | 33.0 dB | sparam | schematic |
| RX gain at 28 GHz | at least 12 dB | 27.5 dB | sparam | schematic |
| TX reverse isolation, 26.5 to 29.5 GHz | at most -30 dB | -112.1 dB | sparam | schematic |
| RX reverse isolation, 26.5 to 29.5 GHz | at most -30 dB | -108.5 dB | sparam | schematic |
| TX K, least of dd and cc, 1 to 80 GHz | at least 1 | 3.04 | sparam | schematic |
| TX delta, largest of dd and cc | at most 1 | 0.99984 (at 1 GHz) | sparam | schematic |
| RX K | at least 1 | 4.43 | sparam | schematic |
| RX delta | at most 1 | 0.99984 (at 1 GHz) | sparam | schematic |
| common-mode ring decay after 10 ns | at least 20 dB | 86.8 dB (to the 1 uV floor) | cmkick | schematic |
| bias loop phase margin | at least 45 deg | 70.1 deg | biasloop | schematic |
| RX noise figure at 28 GHz | at most 6.5 dB | 3.24 dB | noise | schematic |
| TX output 1 dB compression | at least 0 dBm | 2.73 dBm | compression | schematic |
| sleep to TX, gain within 1 dB | at most 10 ns | 5.84 ns | modes | schematic |
| TX to RX with the break | at most 10 ns | 8.52 ns | modes | schematic |
| TX power, both rails | at most 40 mW | 20.4 mW | power | schematic |
| settled TX gain, whole circuit in transient | at least 14 dB | 32.1 dB | modes | schematic |
| settled RX gain, whole circuit in transient | at least 12 dB | 25.0 dB | modes | schematic |
| TX gain, 20 mismatch samples | at least 14 dB | 30.6 dB worst | sparam | schematic |
| RX gain, 20 mismatch samples | at least 12 dB | 25.7 dB worst | sparam | schematic |
| TX isolation, 20 mismatch samples | at most -30 dB | -65.9 dB worst | sparam | schematic |
| RX isolation, 20 mismatch samples | at most -30 dB | -61.3 dB worst | sparam | schematic |
| tank differential Q at 28 GHz (project row) | 11.76 to 12.24 | 12.00 | tank | tank model |
| sequencer testbench failures | 0 | 0 | sequencer | RTL in Icarus |
| unknown outputs after reset | 0 | 0 | sequencer | RTL in Icarus |
| model against transistors, TX gain | at most 1 dB | not built | | |
| routed sequencer, violations and slack | 0, 0 ns | not built | | |
| S11 and S22 in band (stretch) | at most -10 dB | -11.4, -9.5, -11.3, -9.4 dB | sparam | schematic |
| sleep current at 85 C (stretch) | at most 10 uA | 653 uA | sleep | schematic |

The sleep figure is the sum of vddh (663 uA, the mirror, its cascode bias
and the dump), vcc (-59 uA, because the cascode bias diode returns 50 uA
from vddh into vcc) and the sequencer's own cells (49 uA). The logic current
is simulated: the sequencer runs as its Yosys netlist of kit cells with the
500 MHz clock running and en low, on a supply of its own. The 21 uA that the
bench's clock driver spends on the clock pin is printed apart and not
counted. The power bench counts the sequencer's cells in the same way.

In the modes bench the wake chain at tt took 0.71 ns from the sampling edge
to tx_bias at the macro pin, 0.55 ns through the level shifter, and the TX
line was within 3 mV of its final value 6.13 ns after the edge. For TX to RX,
rx_on reached the pin 4.71 ns after the edge and the RX line settled at
8.49 ns.

The whole sign-off (`make signoff`, as CI runs it) met every row that has a
bench at all four corners and ended SIGNOFF OPEN, with only the items of
signoff/pending left. Its worst figures over the corners were TX gain 28.9
dB and NF 3.82 dB at slow_hot, TX isolation -99.8 dB and RX isolation -94.4
dB at slow_cold, TX K 1.91 and OP1dB 0.44 dBm at fast_cold, and bias loop
margin 69.1 deg at slow_cold. The thinnest margins are TX to RX at slow_hot
and slow_cold (9.34 and 9.09 ns, sim modes), the TX output compression point
at the cold corners (0.44 dBm at fast_cold and 0.64 dBm at slow_cold, sim
compression) and common-mode K at fast_cold (1.91, sim sparam).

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
(tx_bias, tx_on, rx_bias, rx_on) on kit buffers. In the whole-circuit bench
the sequencer RTL drives them through ngspice d_cosim, and in the power and
sleep benches its Yosys netlist of kit cells (cells/rostrx_seq_gates.sp,
generated by tools/synth_seq.sh) drives them, so that its current is
simulated.

vcc must reach the macro with no more than 100 pH and 0.2 ohm of feed, as
every bench assumes. Each tank tap has its own damped decoupling and its own
5 ohm feed from vcc, because three taps on one node made the chain oscillate
in common mode near 39 GHz (Design notes).

## Sequencer

| transition | edge k | edge k+1 | edge k+2 |
| --- | --- | --- | --- |
| sleep to TX | tx_bias rises | tx_on rises | |
| TX to RX | tx_on, tx_bias fall | rx_bias rises | rx_on rises |
| any mode to sleep | both fall | | |

After any line falls, from a change of tx, en low or reset, both lines stay
down for at least two full cycles. Reset is asserted asynchronously and
released through a two-flop synchroniser.

## Using it

Two commands do all the set-up, from a clone on a machine that carries the
kit, ngspice, Icarus, Verilator, Yosys and signoff:

    make         # builds, then runs every bench at tt and prints the rows
    make test    # the measurement, sequencer and netlist tests

`make` installs the Python packages of requirements.txt into build/venv,
builds the sequencer's co-simulation library and runs each bench through
`signoff sim`. Other targets are `make signoff` (every configuration in
signoff/, as CI runs it), `make corners` (every bench at every corner),
`make steps` (bias steps, the co-simulated and the gate-level sequencer at
every corner), `make smoke` (the cold modes runs and the sleep run), and
`make netlist` (rewrites the gate-level sequencer after an RTL change).

The project needs `signoff`, the sign-off tool installed on this machine.
It runs the benches at the specification's corners, with a 20-sample
mismatch run on gains and isolation, and holds every figure to the
specification's limits. Only a run whose last line is SIGNOFF PASS is signed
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
| doc/ | design review and design notes |
| tools/ | the gate-level netlist generator and the bench sweep |
