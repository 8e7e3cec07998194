.subckt rostrx_bias iref tx_bias tx_bias_n rx_bias rx_bias_n gtx ftx grx frx vcc vddh vss

* Junction areas are left at 0 on purpose, so the kit model computes them from w and ng.
* rppd lengths follow R = 256.9 ohm * l/w + 70.2 ohm * 1u/w.
* ftx and frx are the reference follower gates. The parent ties them to gtx and
* grx; they are separate so that each loop can be broken for its loop gain.

* MIRROR
* iref runs through the diode and then through rcas, so the pin sits one
* iref*rcas drop below the diode gate. That drop sets the output cascode gate
* and leaves the x100 device about 0.5 V of drain-source voltage.
xmpd pg pg vddh vddh sg13_hv_pmos w=4u l=2u ng=1              $ unit, 5 uA at 27 C
xrcas pg iref vss rppd w=0.5u l=194u                          $ 100 kohm, 0.5 V at 27 C
xmpo drain pg vddh vddh sg13_hv_pmos w=406u l=2u ng=58        $ x100, 500 uA; 1.5% wider for its lower drain-source voltage
xmpk vkb pg vddh vddh sg13_hv_pmos w=40u l=2u ng=5            $ x10, cascode bias
xmpc steer iref drain drain sg13_hv_pmos w=100u l=0.5u ng=10   $ output cascode in its own well, keeps the x100 drain still while the steering node swings

* MIRROR DECOUPLING
* Gate charge from the steering node reaches pg only through the cascode, and
* the residue must stay below 2% of the current 1 ns after each switch.
xcpg vddh pg cap_cmim w=30u l=30u                             $ 1.4 pF
xckb vddh iref cap_cmim w=30u l=30u                           $ 1.4 pF

* STEERING
* The level shifter's falling outputs lead its rising ones, so a switch
* always closes before the one it replaces opens (make-before-break).
xmst steer tx_bias_n gtx steer sg13_hv_pmos w=40u l=0.45u ng=4  $ about 0.1 V at 600 uA, in its own well
xmsr steer rx_bias_n grx steer sg13_hv_pmos w=40u l=0.45u ng=4   $ as the TX switch
xmsd1 steer tx_bias dmid steer sg13_hv_pmos w=40u l=0.45u ng=4   $ series pair forms the NOR of both modes
xmsd2 dmid rx_bias dump dmid sg13_hv_pmos w=40u l=0.45u ng=4   $ as xmsd1, so the dump path drops as a reference path

* DUMP
* Diode stack that sits near the gate node of an active reference, so the
* steering node moves little between modes.
xmnd dump dump dq vss sg13_hv_nmos w=40u l=0.45u ng=4            $ Vgs near the reference followers'
xqd dq dq de vss npn13G2 Nx=1                                    $ Vbe of the TX reference
xrde de vss vss rppd w=0.62u l=0.5u                              $ 320 ohm, as the TX reference

* CASCODE BIAS
* The bias diode sits on vcc at the cascodes' current density, so the
* reference collectors track vcc. Each wake lifts a collector from vss and
* kicks vkb through the cascode's gate capacitance. A slow recovery there
* shows up as a slow thermal tail on G, so vkb gets 50 uA and 1 pF.
xmnk vkb vkb vcc vss sg13_hv_nmos w=3u l=0.45u ng=1              $ 50 uA, 1/10 of the cascode
xckc vkb vss cap_cmim w=26u l=26u                                $ 1 pF

* TX REFERENCE
* The line followers are 28 and 14 times the reference followers, and they
* also carry the pairs' base currents, which are 48 (TX) and 24 (RX) times
* the references' own with stage 2 at Nx = 20. That leaves each line a little
* below its reference base, which the pairs' emitter degeneration turns into
* a small current error.
xmnct gtx vkb ctx vss sg13_hv_nmos w=30u l=0.45u ng=3          $ holds the collector near vcc, kept small for its kick on vkb
xqt ctx btx etx vss npn13G2 Nx=1   $ one emitter at 0.5 mA, the TX pairs' density
xret etx vss vss rppd w=0.62u l=0.5u                            $ 320 ohm, as the pairs' emitter resistors
xmft fdt ftx stx vss sg13_hv_nmos w=6u l=0.45u ng=2            $ 30 uA, 1/28 of the line driver
xmdt fdt vss vddh vddh sg13_hv_pmos w=1.43u l=0.45u ng=1        $ 1/28 of the line driver's drain switch, same drop
xrst stx vss vss rppd w=1u l=120.4u                             $ 31 kohm, 28 times the line driver's sink
xrbt stx btx vss rppd w=1u l=30.87u                             $ 8 kohm, as the stage 1 injection resistors x4
xcbt stx btx cap_cmim w=10u l=10u                               $ 0.15 pF, puts the base pole outside the loop
xmpt gtx tx_bias_n vss vss sg13_hv_nmos w=2u l=0.45u ng=1      $ G to vss while TX is off

* RX REFERENCE
xmncr grx vkb crx vss sg13_hv_nmos w=30u l=0.45u ng=3   $ as the TX cascode
xqr crx brx erx vss npn13G2 Nx=2   $ two emitters at 0.25 mA each, the RX pairs' density
xrer erx vss vss rppd w=1.66u l=0.5u                            $ 120 ohm, 240 ohm an emitter as the pairs
xmfr fdr frx srx vss sg13_hv_nmos w=12u l=0.45u ng=4           $ 60 uA, 1/14 of the line driver
xmdr fdr vss vddh vddh sg13_hv_pmos w=2.86u l=0.45u ng=1        $ 1/14 of the line driver's drain switch
xrsr srx vss vss rppd w=1u l=60.2u                              $ 15.5 kohm
xrbr srx brx vss rppd w=1u l=15.3u                              $ 4 kohm
xcbr srx brx cap_cmim w=14u l=14u                               $ 0.3 pF
xmpr grx rx_bias_n vss vss sg13_hv_nmos w=2u l=0.45u ng=1   $ as the TX pull-down
.ends
