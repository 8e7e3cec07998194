.subckt rostrx_linedrv g line on_n vddh vss

* Junction areas are left at 0 on purpose, so the kit model computes them from w and ng.

* FOLLOWER
* 28 times the TX reference follower and 14 times the RX one, the ratios of
* the pairs' base currents to the reference's, so the line sits at the
* reference follower's output whatever the beta.
xmf drain g line vss sg13_hv_nmos w=168u l=0.45u ng=56   $ 840 uA, 3 um fingers as the reference followers; its 1/gm on the 2 pF line sets the line settling
xrs line vss vss rppd w=14u l=60.2u                      $ 1.1 kohm, 1/28 of the TX reference's sink

* SWITCHES
* The drain switch and the pull-down share on_n, so the follower never
* drives a held line and the pull-down never holds a driven one for longer
* than an edge.
xms drain on_n vddh vddh sg13_hv_pmos w=40u l=0.45u ng=4  $ about 0.15 V at 0.9 mA
xmp line on_n vss vss sg13_hv_nmos w=4u l=0.45u ng=1       $ empties 2 pF in about 1 ns
.ends
