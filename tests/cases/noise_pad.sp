matched differential pad, known noise figure
* Two 50 ohm T pads of 6.0206 dB (a factor of 2 in voltage) between a 100 ohm
* differential source and a noiseless 100 ohm load. At 290 K the noise figure
* equals the loss.
.temp 16.85
vin emf 0 dc 0 ac 1
rin emf 0 1meg noisy=0
esrc_p src_p 0 emf 0 0.5
esrc_n src_n 0 emf 0 -0.5
rsrc_p src_p in_p 50
rsrc_n src_n in_n 50

* T pad, K = 2: series arms 50/3 ohm, shunt arm 200/3 ohm
ra_p in_p mid_p 16.6666667
rb_p mid_p out_p 16.6666667
rc_p mid_p 0 66.6666667
ra_n in_n mid_n 16.6666667
rb_n mid_n out_n 16.6666667
rc_n mid_n 0 66.6666667

rload_p out_p 0 50 noisy=0
rload_n out_n 0 50 noisy=0

btk kelvin 0 v=temper+273.15
rtk kelvin 0 1k noisy=0

.control
set wr_singlescale
set wr_vecnames
op
let tk = v(kelvin)
set run_kelvin = "$&tk"
noise v(out_p, out_n) vin lin 1 28g 28g
setplot noise1
let kelvin = $run_kelvin
let rsource = 100
wrdata noise_rx.txt inoise_spectrum kelvin rsource
.endc
.end
