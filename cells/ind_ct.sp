.subckt ind_ct p n tap l=200p k=0.7 q=12 f0=28g lt=30p

* Each half carries R = w0*l*(1+k)/q, which makes the differential Q exactly q
* at f0. R = w0*l/q would give a differential Q of q*(1+k).
.param rhalf = {2*3.141592653589793*f0*l*(1+k)/q}

* COUPLED HALVES
lp p xp {l}
rp xp centre {rhalf}
ln xn n {l}
rn centre xn {rhalf}
kpn lp ln {k}

* TAP LEAD
* Keep lt non-zero. A perfect AC ground at the tap hides common-mode
* resonances, which lt moves down toward the band.
llead centre tap {lt}   ; 30 pH default, about 35 um of wire
.ends ind_ct
