* Stands in for static_top.inc in the noise_band deck: two 50 ohm T pads of
* 6.0206 dB (a factor of 2 in voltage) from ant to com, at 290 K, where the
* noise figure equals the loss at every frequency.
.temp 16.85
.param txmode=1

* T pad, K = 2: series arms 50/3 ohm, shunt arm 200/3 ohm
ra_p ant_p mid_p 16.6666667
rb_p mid_p com_p 16.6666667
rc_p mid_p 0 66.6666667
ra_n ant_n mid_n 16.6666667
rb_n mid_n com_n 16.6666667
rc_n mid_n 0 66.6666667
