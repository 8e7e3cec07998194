# rostrx datasheet

rostrx is a 28 GHz bi-directional amplifier for one element of a 5G NR
phased-array beamformer, a hard macro on IHP SG13G2. One chain of two
stages carries the TX signal from the beamformer side (com) to the antenna
side (ant) and the RX signal back through the same transistors and tanks,
so the element needs no TX/RX switch. Each stage holds two equal npn13G2
differential pairs, one biased for TX and one for RX, cross-coupled so that
the idle pair's base-collector capacitance cancels the active pair's (Pang
et al., "A 28-GHz CMOS Phased-Array Beamformer Utilizing Neutralized
Bi-Directional Technique Supporting Dual-Polarized MIMO for 5G NR", IEEE
JSSC 2020, Section III-A). An sg13_hv bias generator steers a PTAT current
into the TX or the RX reference, source-follower line drivers precharge the
bias lines, and a mode sequencer on the 500 MHz beamformer clock puts a
two-cycle break between modes. In sleep every pair is off, and in
power-down the macro draws under 7 uA at 85 C.

```
          rostrx_core (drawn, 269.3 x 79.6 um)
 com_p/n ─Cs─┬─ stage 1 ─┬─ stage 2 ─┬─Cs─┬─ ant_p/n
            Lcom        Lmid        Lant  Lantp      centre-tapped, Q 12, outside the core
               btx, brx bias lines to both stages
                     ▲                 ▲
          rostrx_linedrv (TX)   rostrx_linedrv (RX)
                     ▲                 ▲
                     rostrx_bias ◄── iref (PTAT, 5 uA at 27 C)
                          ▲ tx_bias, tx_on, rx_bias, rx_on, bias_on (kit buffers, level shifters)
                     rostrx_seq ◄── clk (500 MHz), rst_n, pd, en, tx
```

## Ports

| port | type | function |
| --- | --- | --- |
| com_p, com_n | RF | 100 ohm differential, TX input and RX output, DC blocked |
| ant_p, ant_n | RF | 100 ohm differential, TX output and RX input, held at vss at DC by the port-side resonator of the match |
| vcc | supply | stages, line decoupling, kit buffers and sequencer, 1.2 V |
| vddh | supply | bias generator, line drivers and level shifters, 3.3 V |
| vss | ground | |
| iref | analog input | PTAT reference current, sunk from the pin, 5 uA at 27 C |
| clk | digital input | 500 MHz clock of the beamformer |
| rst_n | digital input | asynchronous reset, active low; its release starts the wake count |
| pd | digital input | 1 powers down, asserted asynchronously; released within 1.0 ns of a rising edge at the clk pin, which starts the wake count |
| en | digital input | 1 wakes the chain, 0 puts it to sleep, sampled on clk |
| tx | digital input | 1 selects TX, 0 selects RX, sampled on clk |

## Operating conditions

| parameter | min | typ | max | unit |
| --- | --- | --- | --- | --- |
| vcc | 1.14 | 1.2 | 1.26 | V |
| vddh | 3.14 | 3.3 | 3.46 | V |
| junction temperature | -40 | 27 | 85 | C |
| iref, proportional to absolute temperature | | 5.0 at 27 C | | uA |
| clk frequency | | 500 | | MHz |
| vcc feed, series inductance and resistance | | | 100, 0.2 | pH, ohm |
| vss feed, series inductance and resistance | | | 100, 0.2 | pH, ohm |
| RF source and load, differential | | 100 | | ohm |

The stability of the common mode was shown with both feeds in place and the
RF ports returning to the board ground beyond the vss feed. Other feeds
were not simulated. The corners that every figure
below is held at are tt (tt models, 1.2 V, 3.3 V, 27 C), slow_hot (ss and
worst-case passives, 1.14 V, 3.14 V, 85 C), slow_cold (as slow_hot at
-40 C) and fast_cold (ff and best-case passives, 1.26 V, 3.46 V, -40 C).

## Absolute limits

| parameter | limit | basis |
| --- | --- | --- |
| peak collector-emitter voltage of every pair | 1.4 V | npn13g2 BVCEO minimum (SG13G2 Process Specification, Rev. 1.2, section 3.1). The simulated peak of stage 2's TX pair stays at or under 1.380 V (fast_cold) up to 3 dB of output compression into 100 ohm at every corner (compression). |
| npn13G2 collector-base voltage | 3.8 V | BVCBO minimum, same section. No node of the stages is biased near it. |
| TX input power into 100 ohm | 3 dB compression | the peak Vce row was simulated up to 3 dB of compression, reached at -16.2 dBm available at com at tt and -20.8 dBm at fast_cold (loadpull, nominal load). Stronger drive is not covered. |
| load at ant in TX | VSWR 2 at any phase, up to the 1 dB drive | stage 2 stays at or under 1.360 V (fast_cold, 50 ohm) at four reflection phases (200, 80+j60, 50 and 80-j60 ohm differential) up to the drive that gives 1 dB of compression into 100 ohm, -21.2 dBm available at com at tt and -26.0 dBm at fast_cold (loadpull). Up to the 3 dB drive it reaches 1.519 V, so that drive is not covered into VSWR 2. |
| RX input power at ant | -22 dBm available | every pair of both stages stays under 1.4 V up to -22.2 dBm at fast_cold, -18.7 dBm at tt and -15.1 dBm at slow_hot (rx_overdrive). At -10 dBm stage 1's idle TX pair reaches 1.845 V at fast_cold, so stronger input is not covered. The RX gain is back within 1 dB 0.36 ns at most after a -10 dBm tone ends. |
| vcc, vddh | the operating maxima above | nothing was simulated beyond 1.26 V and 3.46 V |

## Electrical characteristics

Every transistor figure is from the CI run of `.ci/run` on commit 4d4e3b2
(signoff run at the four corners), with the Magic extraction of the drawn
core (capacitance only) and the rest of the top cell as a schematic. The
power bench runs at tt alone. Minimum and maximum are over the four
corners, typical is tt. The mismatch rows are the worst of 20 fixed-seed
samples. The noise_band row and the plots come from earlier runs, before
the power-down change, and model figures are from `make modelrecords` at
tt, also from before it.

| parameter | conditions | min | typ | max | unit | limit | source, bench |
| --- | --- | --- | --- | --- | --- | --- | --- |
| TX gain | 28 GHz, com to ant | 21.7 | 25.9 | 28.6 | dB | 14 min | extraction, sparam |
| RX gain | 28 GHz, ant to com | 18.4 | 20.0 | 20.2 | dB | 12 min | extraction, sparam |
| TX reverse isolation | worst of 26.5 to 29.5 GHz | -85.8 | -80.0 | -73.2 | dB | -30 max | extraction, sparam |
| RX reverse isolation | worst of 26.5 to 29.5 GHz | -95.4 | -95.1 | -90.9 | dB | -30 max | extraction, sparam |
| TX gain, mismatch | 28 GHz, 20 samples at tt | 24.1 | | 27.3 | dB | 14 min | extraction, sparam |
| RX gain, mismatch | 28 GHz, 20 samples at tt | 18.5 | | 21.1 | dB | 12 min | extraction, sparam |
| TX isolation, mismatch | 20 samples at tt | | | -65.5 | dB | -30 max | extraction, sparam |
| RX isolation, mismatch | 20 samples at tt | | | -64.3 | dB | -30 max | extraction, sparam |
| Rollett K, TX | least of differential and common mode, 1 to 80 GHz | 2.78 | 2.86 | | | 1 min | extraction, sparam |
| Rollett K, RX | as TX | 2.72 | 2.78 | | | 1 min | extraction, sparam |
| Rollett K, TX and RX, mismatch | 20 samples at tt and at fast_cold | 2.78 | | | | 1 min | extraction, sparam |
| mu and mu', both modes | 1 to 80 GHz | 1.00013 | | | | | extraction, sparam (plot) |
| RX noise figure | 28 GHz | 3.55 | 4.15 | 4.71 | dB | 6.5 max | extraction, noise |
| RX noise figure | worst of 26.5 to 29.5 GHz | 3.77 | 4.46 | 4.95 | dB | | extraction, noise_band |
| TX output 1 dB compression | 28 GHz, 1 dB drop of the port voltage gain | 0.97 | 2.94 | 2.94 | dBm | 0 min | extraction, compression |
| stage 2 peak Vce | up to 3 dB of compression | | 1.280 | 1.378 | V | 1.4 max | extraction, compression |
| stage 2 peak Vce, VSWR 2 at ant | worst of four phases, up to the 1 dB drive | | 1.261 | 1.361 | V | 1.4 max | extraction, loadpull |
| stage 2 peak Vce, VSWR 2 at ant | as above, up to the 3 dB drive | | 1.428 | 1.521 | V | 1.4 max, stretch | extraction, loadpull |
| peak Vce of every pair, RX overdrive | tone at ant up to -10 dBm available | | 1.786 | 1.841 | V | 1.4 max, not met | extraction, rx_overdrive |
| RX input with every pair under 1.4 V | available at ant | -22.2 | -18.7 | -15.1 | dBm | | extraction, rx_overdrive |
| RX gain recovery | within 1 dB after the -10 dBm tone ends | | 0.25 | 0.36 | ns | 5 max | extraction, rx_overdrive |
| common-mode ring decay | 10 ns after a kick at mid and ant | 98.2 | 98.3 | | dB | 20 min | extraction, cmkick |
| bias loop phase margin | TX and RX reference loops, the worse | 89.0 | 89.2 | 90.4 | deg | 45 min | schematic, biasloop |
| TX power | vcc and vddh, sequencer included | | 34.8 | | mW | 40 max at tt | extraction, power (tt only) |
| sleep current | vcc, vddh and sequencer at 85 C | 975 | 1011 | 1062 | uA | 10 max, stretch | extraction, sleep |
| power-down current | vcc, vddh and sequencer at 85 C | 6.49 | 6.58 | 6.95 | uA | 10 max (project row) | extraction, powerdown |
| TX com return loss | worst in band | -16.5 | -13.0 | -10.8 | dB | -10 max, stretch | extraction, sparam |
| TX ant return loss | worst in band | -20.7 | -14.9 | -10.5 | dB | -10 max, stretch | extraction, sparam |
| RX com return loss | worst in band | -19.2 | -19.2 | -14.3 | dB | -10 max, stretch | extraction, sparam |
| RX ant return loss | worst in band | -12.1 | -12.1 | -10.3 | dB | -10 max, stretch | extraction, sparam |
| TX ant return loss, mismatch | 20 samples at tt and at fast_cold | | | -5.9 | dB | -10 max, stretch | extraction, sparam |
| RX ant return loss, mismatch | as above | | | -8.2 | dB | -10 max, stretch | extraction, sparam |
| model against transistors | TX gain at 28 GHz | 0.11 | 0.31 | 0.40 | dB | 1 max | model and extraction, model |
| TX gain and phase | 24, 28, 32 GHz | | 25.0, 25.6 and 80.2 deg, 21.5 | | dB | | model |
| RX gain and phase | 24, 28, 32 GHz | | 15.5, 19.7 and 115.9 deg, 17.8 | | dB | | model |
| group delay | 28 GHz, TX and RX | | 54.5, 60.4 | | ps | | model |
| TX output 1 dB compression | 28 GHz | | 2.5 | | dBm | | model |
| RX output 1 dB compression | 28 GHz | | -13.9 | | dBm | | model |
| AM-PM at 1 dB compression | TX and RX | | 1.3, 1.1 | | deg | | model |
| TX, RX output third-order intercept | two tones 100 MHz apart at 28 GHz | | 12.3, -4.0 | | dBm | | model |
| TX, RX input third-order intercept | as above | | -13.2, -23.7 | | dBm | | model |

Gains and isolation are differential, between 100 ohm terminations. The
model's 1 dB compression points come from its tanh limit, fitted to held
tones on the core, so the TX figure sits 0.5 dB under the compression
bench's ramp at tt. The compression bench's OP1dB is the 1 dB drop of the
port voltage gain; the plot below shows it beside the 1 dB drop of the
transducer gain, each named. Past the 1 dB point the model's AM-AM and AM-PM follow
the tanh and its quadrature term, not the transistors.

![S-parameters, K and mu of both modes](rostrx_sparam.png)

![RX noise figure from 20 to 36 GHz](rostrx_noise.png)

![TX output power and gain against input power](rostrx_compression.png)

![Model gain, AM-AM and AM-PM](model_tt.png)

## Mode changes and sequencer timing

The sequencer samples en and tx on the rising edge of clk. A line rises only
after its reference has been up for one full cycle, and after any line
falls both lines stay down for at least two full cycles.

| transition | edge k | edge k+1 | edge k+2 |
| --- | --- | --- | --- |
| sleep to TX | tx_bias rises | tx_on rises | |
| TX to RX | tx_on, tx_bias fall | rx_bias rises | rx_on rises |
| any mode to sleep | both fall | | |

pd clears every output at once and holds the sequencer's clock high. pd
and rst_n load a wake count of eight cycles, which starts at the first edge
that finds pd low and rst_n high (edge k, where bias_on rises after pd), and
no reference rises before edge k+8. Reset leaves bias_on alone. The modes
bench starts powered down and in reset, so each run reads the wake from
power-down, then sleep to TX at edge k+8 and TX to RX one window later. It
runs the sequencer's RTL in d_cosim with the slow Liberty clock-to-output at
every corner; `make gatemodes` runs it with the kit-cell netlist.

| parameter | conditions | min | typ | max | unit | limit | source, bench |
| --- | --- | --- | --- | --- | --- | --- | --- |
| sleep to TX | from the sampling edge, gain within 1 dB of final | 4.16 | 4.66 | 5.20 | ns | 10 max | extraction and sequencer RTL in d_cosim, modes |
| TX to RX, break included | as above | 7.27 | 7.91 | 8.55 | ns | 10 max | as above, modes |
| power-down to TX | from the edge that samples pd low, en and tx high | 20.2 | 20.7 | 21.2 | ns | 500 max (project row) | as above, modes |
| settled TX gain in transient | 21 ns after the edge, -55 dBm tone | 21.4 | 25.5 | 28.5 | dB | 14 min | extraction, modes |
| settled RX gain in transient | as above | 18.2 | 19.9 | 20.2 | dB | 12 min | extraction, modes |
| routed sequencer, slow corner slack | worst of setup and hold, 5% derate | | 0.032 | | ns | 0 min | flow |
| routed sequencer, fast corner slack | as above | | 0.050 | | ns | 0 min | flow |
| routed sequencer, routing DRC and antenna violations | | | 0 | | | 0 max | flow |

The flow figures are from `signoff sim signoff/rostrx.toml flow`, the
kit's stock OpenROAD flow with the slow (1.08 V, 125 C) and fast (1.32 V,
-40 C) Liberty, each corner timed in its own session. The outputs have a
0.5 ns clock-to-output budget, and that budget sets the slow corner's
slack. The fast corner's is the hold of the clock hold OR, which pd must
not open before the clock's own rising edge reaches it.

![Gain after the wake and after the TX to RX edge](rostrx_modes.png)

## Power states

| state | entered by | what runs | current at 85 C, both rails and sequencer | to TX gain within 1 dB | source, bench |
| --- | --- | --- | --- | --- | --- |
| power-down | pd high | the mirror's diode (iref) and leakage; the sequencer's clock held high at its OR | 6.49 to 6.95 uA (6.58 at tt) | 20.2 to 21.2 ns from the edge that samples pd low (20.7 at tt) | powerdown, modes |
| sleep | en low | the mirror into its dump, the gate followers and cascode biases, the sequencer's clock | 975 to 1062 uA (1011 at tt) | 4.16 to 5.20 ns from the edge that samples en (4.66 at tt) | sleep, modes |
| TX | en and tx high | both stages' TX pairs, the TX reference and line | 34.8 mW at tt, 27 C | 7.27 to 8.55 ns from RX or TX to the other mode, the break included (7.91 at tt) | power, modes |
| RX | en high, tx low | both stages' RX pairs, the RX reference and line | 12.0 mA from vcc at tt, 27 C, static controls | as TX | irefshort, modes |

pd is asserted asynchronously and released synchronously. pd and rst_n
clear the mode state, and pd also powers the bias generator down (bias_on
low) and holds the sequencer's clock high. The first edge that finds pd low
raises bias_on and starts a wake count of eight cycles, and no reference
rises before the eighth edge after it, so a wake from power-down takes the
count plus a wake from sleep. rst_n loads the same count and leaves bias_on
alone. In power-down the mirror's diode keeps conducting iref, so the pin
holds its voltage in every state. The power-down figures are at 85 C with
the bench's 500 MHz clock running into the clk pin and its driver's own
current left out. The RX current is the static bench's at tt.

## Power-up, supply order and loss of vcc

Hold rst_n low, or pd high, until vcc and vddh are both up, in either
order. en and tx may be high throughout. The wake count then holds both
lines down for eight cycles after the release, while the bias generator's
vkb and mirror start. The figures below are from supplies that ramp in
1 us each, the second as the first arrives, with reset released 10 ns after
the second, at tt and slow_cold in both orders (powerup, with the sequencer
as kit cells).

| parameter | conditions | min | typ | max | unit | limit | source, bench |
| --- | --- | --- | --- | --- | --- | --- | --- |
| largest stage 2 current over its settled value | through power-up in TX | 1.007 | 1.017 (vcc first), 1.019 (vddh first) | 1.019 | | 1.5 max | extraction and kit-cell sequencer, powerup |
| reset release to TX line within 3 mV | as above | 23.8 | 23.8, 24.1 | 24.4 | ns | | powerup |

If vcc falls to 0 V while vddh stays up, every level shifter falls to off,
the bias_on one too, so both lines are pulled down and the bias generator
powers down.

| parameter | conditions | min | typ | max | unit | limit | source, bench |
| --- | --- | --- | --- | --- | --- | --- | --- |
| higher of the TX and RX lines | 30 to 40 ns after vcc reaches 0 V in TX, tt and slow_hot | | 0.18 | 0.26 | uV | 100 mV max | vccloss |
| vddh current | as above | | 5.1 | 6.2 | uA | 20 max | vccloss |
| current at the vcc pin | as above | | 1.2 | 2.0 | uA | 10 max | vccloss |

The iref pin takes 5 uA at 27 C, proportional to absolute temperature, and
must be sunk by a source that holds its current down to 0.48 V on the
pin, the lowest pin voltage over the corners in operation (slow_hot; 0.86 V at tt, 1.25 V at fast_cold,
sparam operating point); the benches' sink gives 99.5% of its current at
0.3 V. The pin must not be pulled to vss. Shorted to vss, it raises every
pair's current 2.6 to 2.7 times at tt and 3.8 to 4.6 times at fast_cold in
TX, and vcc to 61.2 mA at tt (irefshort); no bound is built (open in
signoff/pending).

## Behavioural model

model/rostrx.va (OpenVAF) describes the macro between com and ant as a
two-port admittance matrix for each mode, chosen by the mode terminal (TX
above 0.6 V). The forward term is two resonators and an all-pass around a
tanh, the reverse term a conductance and a capacitance, and each port a
conductance, a capacitance and a lossy inductive branch. The model bench
fits every parameter at its corner from runs of the extracted core with
its tanks, and writes the card as model_card.inc in its run folder.
`make modelrecords` copies it to build/model/model_card.tt.inc. To use it
in another deck, with paths relative to the deck's folder (here build/):

```
.include model/model_card.tt.inc
vmode mode 0 1.2                     ; 1.2 V for TX, 0 V for RX
n1 com_p com_n ant_p ant_n mode rostrx_fit
.control
pre_osdi va/rostrx.osdi              ; compiled by make build
.endc
```

The model holds TX gain within 0.41 dB of the whole transistor chain at
28 GHz at every corner (0.09 to 0.41 dB, sim model), most of which is the
gap between the chain and the core-and-tanks block that it is fitted to,
and the model's gain within 0.30 dB of the block's across 26.5 to 29.5 GHz
in both modes. It has no noise and no supply or bias terminals, and it does
not model the mode change in time: the mode terminal switches the matrix
within about 20 mV.

## Layout

The core (two stages, their injection resistors, coupling capacitors and
emitter resistors, and the line decoupling) is drawn by
layout/rostrx_core.py from the kit's PCells and measures 269.3 by 79.6 um.
Each matched device is four units, interleaved T R R T T R R T with the
idle device that neutralizes it in each half of a stage. It passes the kit's DRC deck and LVS against cells/rostrx_core.sp
in `signoff run signoff/rostrx_core.toml`. The tanks, port capacitors, bias
generator, line drivers, level shifters, port loading and sequencer are not
drawn, and the match adds a fourth inductor (253 pH, centre-tapped, Q 12)
across the ant pins. The
sequencer was placed and routed by the stock flow in a 100 by 100 um die
for its timing and violation figures only.

![rostrx_core layout](rostrx_core_layout.png)

## Crossed corners

The crossed corners below were run before the power-down change and not
run again since.

The four corners above move process, supplies, temperature and passives
together. Six crossings of the same ranges were run once beyond them, from
corners/crossed_corners.toml, by `make crossed` on commit 5ac7457 (13.9
minutes wall and 90 CPU-minutes with seven runs at a time). Each run is
`signoff sim` of the project's configuration with these corners added; CI
runs none of them, and the four corners that CI holds are unchanged. They
predate the unit devices and the port match and were not repeated after
them, so the figures of this section are those of the earlier circuit.

| crossing | MOS, npn | resistors, capacitors | vcc, vddh | temperature |
| --- | --- | --- | --- | --- |
| x_slow_cold_high | ss, wcs | wcs | 1.26, 3.46 V | -40 C |
| x_fast_hot_low | ff, bcs | bcs | 1.14, 3.14 V | 85 C |
| x_slow_hot_fastrc | ss, wcs | bcs | 1.14, 3.14 V | 85 C |
| x_slow_cold_fastrc | ss, wcs | bcs | 1.14, 3.14 V | -40 C |
| x_fast_cold_slowrc | ff, bcs | wcs | 1.26, 3.46 V | -40 C |
| x_fast_hot_low_slowrc | ff, bcs | wcs | 1.14, 3.14 V | 85 C |

At each crossing ran every row's bench (sparam, cmkick, noise,
compression, power, sleep, modes, model) and each block's shortest bench:
tank for the tank model, core_sparam for the drawn core on its own
extraction (corners/crossed_core.toml), biasloop and biasstep for the bias
generator, line drivers and level shifters, and logic for the gate-level
sequencer. The core is the Magic extraction and the other cells are
schematics, as in the table above. No mismatch samples were drawn.

Every row of the specification and every project row held at all six
crossings. Only the stretch rows missed, as they do at the four corners.

| row | limit | worst of the crossings | where | worst of the four corners |
| --- | --- | --- | --- | --- |
| TX gain | 14 dB min | 25.7 dB | x_slow_hot_fastrc | 26.0 dB |
| RX gain | 12 dB min | 20.1 dB | x_slow_hot_fastrc | 22.0 dB |
| TX reverse isolation | -30 dB max | -91.3 dB | x_fast_hot_low | -88.7 dB |
| RX reverse isolation | -30 dB max | -98.1 dB | x_fast_hot_low_slowrc | -94.3 dB |
| core TX isolation with its tanks | -30 dB max | -92.0 dB | x_fast_hot_low | |
| Rollett K, TX and RX | 1 min | 1.49, 1.66 | x_fast_hot_low | 1.52, 1.71 |
| delta, TX and RX | 1 max | 0.99947 | x_slow_cold_fastrc | 0.99947 |
| common-mode ring decay | 20 dB min | 98.8 dB | x_slow_cold_fastrc | 98.8 dB |
| bias loop phase margin | 45 deg min | 73.5 deg | x_slow_cold_fastrc | 73.3 deg |
| RX noise figure | 6.5 dB max | 4.02 dB | x_slow_hot_fastrc | 3.85 dB |
| TX output 1 dB compression | 0 dBm min | 1.87 dBm | x_fast_cold_slowrc | 1.50 dBm |
| stage 2 peak Vce | 1.4 V max | 1.308 V | x_slow_cold_high | 1.359 V |
| sleep to TX | 10 ns max | 4.23 ns | x_slow_cold_high | 4.48 ns |
| TX to RX with the break | 10 ns max | 7.88 ns | x_fast_hot_low_slowrc | 7.98 ns |
| settled transient gain, TX and RX | 14, 12 dB min | 25.3, 20.2 dB | x_slow_hot_fastrc | |
| TX power (a row at tt alone) | 40 mW max at tt | 38.2 mW | x_slow_hot_fastrc | 37.8 mW |
| model against transistors | 1 dB max | 0.46 dB | x_slow_hot_fastrc | 0.31 dB |
| tank Q, lowest and highest | 11.76 to 12.24 | 12.0 | every crossing | 12.0 |
| TX com, TX ant return loss (stretch) | -10 dB max | -10.0, -14.8 dB | x_slow_cold_high, x_slow_hot_fastrc | -8.8, -14.8 dB |
| RX com, RX ant return loss (stretch) | -10 dB max | -6.9, -7.8 dB | x_fast_hot_low, x_slow_cold_high | -6.7, -7.8 dB |
| sleep current at 85 C (stretch) | 10 uA max | 658.6 uA | x_fast_cold_slowrc | 657.7 uA |

The blocks without rows kept working at every crossing (biasstep and
logic). One nanosecond after each steering edge the mirror current was
within 0.78 % of its settled value (x_slow_hot_fastrc; 605 uA hot and
388 uA cold). The TX and RX lines came within 3 mV of their final values
4.76 and 2.77 ns after their edges at most, and the idle and sleeping lines
stayed within 2 uV of ground. The level shifters took 0.89 ns at most. The
gate-level sequencer made no sequence error, with 0.27 ns at most from the
clock to its outputs.

The OP1dB margin of +2 dBm that the design aims at is missed at
x_fast_cold_slowrc (1.87 dBm), as at slow_hot and fast_cold. The lowest
gains and the highest noise figure and TX power are all at
x_slow_hot_fastrc; the runs do not separate the causes.

Not run at the crossings: the npn corners crossed against the MOS corners,
mismatch samples, the model records and the plots. On the core's schematic
(`--schematic`) the compression bench stopped with a timestep too small at
all six crossings, as it does at tt and slow_hot, so the schematic gives no
compression figure there (Results in the README).

## Not met

- Every pair stays under the 1.4 V BVCEO in RX only up to -22.2 dBm at ant
  at fast_cold (-18.7 dBm at tt), against the -10 dBm that the project's
  rx_overdrive row holds. Tap feeds that drop the RX current met the row up
  to 0 dBm but took TX to RX over its 10 ns limit at slow_cold, and a diode
  clamp on mid met it at -10 dBm but cut the RX gain of a mismatch sample at
  fast_cold to 9.97 dB, so neither was kept.
- With the iref pin shorted to vss the pairs draw 2.6 to 4.6 times their
  currents, because no bound on the mirror current is built. The pin must
  be sunk by a current source.
- Into VSWR 2 at ant, stage 2 stays under 1.4 V up to the 1 dB drive of the
  nominal load but reaches 1.519 V at fast_cold up to the 3 dB drive.
- Sleep current is 0.98 to 1.06 mA at 85 C against the 10 uA stretch
  target, because the mirror and its dump, the followers on the mirror's
  gates and the sequencer's clock keep running in sleep so that the wake
  takes under 10 ns. Power-down, which wakes in about 21 ns, draws under
  7 uA.
- In-band return loss meets -10 dB at every corner with 0.3 to 0.8 dB to
  spare at the worst corners, and misses it in some mismatch samples (TX
  ant -5.9 dB at worst). signoff simulates each device's four units as one
  instance, so the extraction's samples overstate the spread; on the
  core's schematic, with each unit drawn apart, TX ant is -6.6 dB at worst.
- TX output 1 dB compression is above the 0 dBm limit at every corner but
  below our own +2 dBm margin at slow_hot (0.97 dBm), slow_cold (1.00 dBm)
  and fast_cold (1.04 dBm), mostly for the ant loading of the match.
- The tanks, port capacitors and loading, bias cells and sequencer are
  schematics in every figure above, and only the core is extracted.
