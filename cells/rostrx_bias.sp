.subckt rostrx_bias iref tx_bias tx_bias_n rx_bias rx_bias_n bias_on bias_on_n gtx ftx grx frx vcc vddh vss

* Junction areas are left at 0 on purpose, so the kit model computes them from w and ng.
* rppd lengths follow R = 256.9 ohm * l/w + 70.2 ohm * 1u/w.
* ftx and frx are the reference follower gates. The parent ties them to gtx and
* grx; they are separate so that each loop can be broken for its loop gain.

* MIRROR
* The diode conducts iref in every state. While the bias runs, two matched
* PMOS followers drive the gates from the diode's drain (d1): a small one
* drives the diode's own gate (pgd), a 4x one the x100's (pg). The x100's gate
* then sees a follower's gm instead of the diode's, and the kick of the x100
* leaving triode at each restart lands on the large follower only, outside
* the diode's loop. In power-down the followers' bias is cut, xmsw makes the
* diode a plain diode again and xmsg joins the x100's gate to it. Neither
* gate is ever pulled to a rail.
xmpd dd pgd vddh vddh sg13_hv_pmos w=4u l=2u ng=1             $ unit, 5 uA at 27 C
xmpdc d1 vcb dd dd sg13_hv_pmos w=1u l=0.5u ng=1              $ cascode at xmpc's density, so the diode's drain-source voltage is the x100's
xmpdb d1 bias_on dd vddh sg13_hv_pmos w=1u l=0.45u ng=1       $ bypasses the cascode in power-down, when vcb is off
xrcas d1 iref vss rppd w=0.5u l=116.5u                        $ 60 kohm, keeps the pin above 0.3 V at slow_hot
xmsw pgd bias_on d1 vddh sg13_hv_pmos w=1u l=0.45u ng=1       $ diode connection in power-down
xmsg pg bias_on pgd vddh sg13_hv_pmos w=1u l=0.45u ng=1       $ holds the x100's gate on the diode in power-down
xmf vss d1 pg pg sg13_hv_pmos w=20u l=0.45u ng=4              $ x100 follower, about 190 uA, in its own well
xmfs vss d1 pgd pgd sg13_hv_pmos w=5u l=0.45u ng=1            $ diode follower, 1/4 of xmf at its density
xmfu fbias bias_on_n vddh vddh sg13_hv_pmos w=20u l=0.45u ng=2 $ cuts both followers' bias
xrfu fbias pg vss rppd w=1u l=23.47u                           $ 6.1 kohm; at 50 uA the x100 was still 7 to 18% off 20 ns after a restart
xrfs fbias pgd vss rppd w=0.5u l=47.22u                       $ 24.4 kohm, 4 times xrfu
xmpo drain pg vddh vddh sg13_hv_pmos w=400.4u l=2u ng=58      $ x100, 500 uA; 0.1% over 100 units keeps the former current at slow_hot
xmpc steer vcb drain drain sg13_hv_pmos w=100u l=0.5u ng=10   $ output cascode in its own well, keeps the x100 drain still while the steering node swings

* RESTART KICK
* d1 must fall by the followers' gate-source voltage when the bias starts,
* and only iref can pull it down. The falling bias_on_n pulls it most of the
* way through xckr, and the loop lifts it the rest quickly, because the
* diode's current rises steeply as pgd falls.
xckr bias_on_n d1 cap_cmim w=4u l=4u                          $ 24 fF

* OUTPUT CASCODE BIAS
* Its own branch, so that the cascode's gate charge at each restart never
* reaches the diode. Mb runs at the cascode's density, so the x100 keeps
* about I*xrcb1 of drain-source voltage. The branch and both followers
* return their current to vss. Returned into vcc, they made vcc take back
* 0.7 to 0.8 mA in sleep, which a regulator that cannot sink would not hold.
xrcb1 vddh cba vss rppd w=1u l=46.4u                          $ 12 kohm, about 0.6 V
xmcb vcb vcb cba cba sg13_hv_pmos w=12u l=0.5u ng=2           $ about 50 uA, 3/25 of the cascode at its density
xrcb2 vcb cbsw vss rppd w=1u l=30.9u                          $ 8 kohm
xmcbs cbsw bias_on vss vss sg13_hv_nmos w=4u l=0.45u ng=1     $ cuts the branch in power-down
xccb vddh vcb cap_cmim w=18u l=18u                            $ 0.5 pF against the steering node's kick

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
xrde de dcut vss rppd w=0.62u l=0.5u                             $ 320 ohm, as the TX reference
xmdc dcut bias_on vss vss sg13_hv_nmos w=20u l=0.45u ng=4         $ cuts the dump in power-down, about 10 mV at 0.5 mA

* CASCODE BIAS
* The bias diode sits on vcc at the cascodes' current density, so the
* reference collectors track vcc. It is fed from vddh through a resistor, not
* from the mirror, so that it starts in a few ns at each restart.
xmkb kbias bias_on_n vddh vddh sg13_hv_pmos w=10u l=0.45u ng=1   $ cuts the branch in power-down
xrkb kbias vkb vss rppd w=1u l=69.8u                             $ 18 kohm, about 50 uA
xmnk vkb vkb vcc vss sg13_hv_nmos w=3u l=0.45u ng=1              $ 1/10 of the cascode
xckc vkb vss cap_cmim w=18u l=18u                                $ 0.5 pF, holds vkb against the cascodes' kick at each wake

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
