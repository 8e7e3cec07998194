.subckt rostrx_shift in out out_n vcc vddh vss

* Junction areas are left at 0 on purpose, so the kit model computes them from w and ng.

* INPUT COMPLEMENT
xmpi inb in vcc vcc sg13_lv_pmos w=2u l=0.13u ng=1       $ local inverse of in
xmni inb in vss vss sg13_lv_nmos w=1u l=0.13u ng=1   $ half the PMOS for a mid-rail threshold

* LATCH
* The pull-downs see only 1.14 V of gate drive at slow_cold, so they are made
* about ten times stronger than the cross-coupled loads they must overcome.
xmna setn in vss vss sg13_hv_nmos w=16u l=0.45u ng=4      $ 1.2 V gate drive on an hv device
xmnb set inb vss vss sg13_hv_nmos w=16u l=0.45u ng=4   $ as xmna
xmpa setn set vddh vddh sg13_hv_pmos w=1.5u l=0.45u ng=1  $ weak load, loses the fight at every corner
xmpb set setn vddh vddh sg13_hv_pmos w=1.5u l=0.45u ng=1   $ as xmpa

* OFF WITHOUT VCC
* Without vcc both pull-downs let go, and the latch alone would keep its
* state and the line it drives. A weak pull-up on setn then takes it to
* vddh, and the pull-down on set completes the flip to off (out low, out_n
* high). Off, neither device carries current. On, the pull-up's few
* microamps flow through xmna (Design notes, Shifters without vcc).
xmpw setn vss vddh vddh sg13_hv_pmos w=0.3u l=10u ng=1   $ long and narrow, far weaker than xmna
xmnw set setn vss vss sg13_hv_nmos w=0.3u l=2u ng=1      $ idle unless setn is high, weak against xmpb

* OUTPUT BUFFERS
* Each output follows its own latch node through two inverters. A latch node
* falls fast and rises slowly, so every output falls ahead of the other's
* rise, which gives the PMOS steering switches make-before-break.
xmpe outb set vddh vddh sg13_hv_pmos w=2u l=0.45u ng=1    $ light load on the latch node
xmne outb set vss vss sg13_hv_nmos w=1u l=0.45u ng=1   $ half the PMOS
xmpo out outb vddh vddh sg13_hv_pmos w=6u l=0.45u ng=1    $ switch gates of about 0.1 pF
xmno out outb vss vss sg13_hv_nmos w=3u l=0.45u ng=1   $ half the PMOS
xmpf out_nb setn vddh vddh sg13_hv_pmos w=2u l=0.45u ng=1   $ as xmpe on the other latch node
xmnf out_nb setn vss vss sg13_hv_nmos w=1u l=0.45u ng=1   $ as xmne
xmpq out_n out_nb vddh vddh sg13_hv_pmos w=6u l=0.45u ng=1   $ as xmpo
xmnq out_n out_nb vss vss sg13_hv_nmos w=3u l=0.45u ng=1   $ as xmno
.ends
