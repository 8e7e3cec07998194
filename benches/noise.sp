rostrx RX noise figure at 28 GHz

.include static_top.inc

* SOURCE AND LOAD
* The source is a 100 ohm differential port at ant, built as a noiseless
* balun on vin so that vin is the EMF and the two 50 ohm halves are the only
* source noise. The com load is noiseless, as the noise figure excludes it.
vin emf 0 dc 0 ac 1
rin emf 0 1meg noisy=0
esrc_p src_p 0 emf 0 0.5
esrc_n src_n 0 emf 0 -0.5
rsrc_p src_p ant_p 50
rsrc_n src_n ant_n 50
rload_p com_p 0 50 noisy=0
rload_n com_n 0 50 noisy=0

* temperature of the run, for the noise figure
btk kelvin 0 v=temper+273.15
rtk kelvin 0 1k noisy=0

* KLU gives wrong .noise results, so the sparse solver is forced
.options sparse

.control
set wr_singlescale
set wr_vecnames
alterparam txmode=0
reset
op
let tk = v(kelvin)
set run_kelvin = "$&tk"
noise v(com_p, com_n) vin lin 1 28g 28g
setplot noise1
let kelvin = $run_kelvin
let rsource = 100
wrdata noise_rx.txt inoise_spectrum kelvin rsource
.endc
.end
