rostrx RX noise figure from 20 to 36 GHz

.include static_top.inc

* SOURCE AND LOAD
* As in the noise bench: a noiseless balun on vin into two 50 ohm halves at
* ant, so the halves are the only source noise, and a noiseless com load.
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

* 0.5 GHz steps, so that 26.5, 28 and 29.5 GHz are points of the sweep.
* kelvin is an ngspice constant (-273.15), and a vector of that name longer
* than one point is not reliably found by wrdata, so the columns are
* source_kelvin and source_ohm.
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
alterparam txmode=0
reset
op
let tk = v(kelvin)
set run_kelvin = "$&tk"
noise v(com_p, com_n) vin lin 33 20g 36g
setplot noise1
let source_kelvin = 0*real(frequency) + $run_kelvin
let source_ohm = 0*real(frequency) + 100
wrdata noise_band_rx.txt inoise_spectrum source_kelvin source_ohm
.endc
.end
