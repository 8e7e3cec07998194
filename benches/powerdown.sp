rostrx power-down current from both rails at 85 C

* Every control is low and bias_on is low. The budget holds at 85 C, where
* leakage is largest, so the bench is run with --at temp=85 at every corner.
.include static_top.inc

* RF PORTS
rcom_p com_p 0 50
rcom_n com_n 0 50
rant_p ant_p 0 50
rant_n ant_n 0 50

.options method=gear reltol=1e-4

.control
set num_threads=1
alterparam bias=0
reset
save vcc#branch vddh#branch v(iref)
save @n.xdut.xbias.xmpd.nsg13_hv_pmos[ids] @n.xdut.xbias.xmpo.nsg13_hv_pmos[ids]
save @n.xdut.xbias.xmfu.nsg13_hv_pmos[ids] @n.xdut.xbias.xmkb.nsg13_hv_pmos[ids] @n.xdut.xbias.xmcbs.nsg13_hv_nmos[ids]
save @n.xdut.xdtx.xms.nsg13_hv_pmos[ids] @n.xdut.xdrx.xms.nsg13_hv_pmos[ids]
save @n.xdut.xbias.xmdt.nsg13_hv_pmos[ids] @n.xdut.xbias.xmdr.nsg13_hv_pmos[ids]
tran 10p 10n 0 50p

* AVERAGES OVER THE LAST 5 NS
meas tran vcc_a avg vcc#branch from=5n to=10n
meas tran vddh_a avg vddh#branch from=5n to=10n
meas tran diode_a avg @n.xdut.xbias.xmpd.nsg13_hv_pmos[ids] from=5n to=10n
meas tran x100_a avg @n.xdut.xbias.xmpo.nsg13_hv_pmos[ids] from=5n to=10n
meas tran follower_a avg @n.xdut.xbias.xmfu.nsg13_hv_pmos[ids] from=5n to=10n
meas tran vkb_a avg @n.xdut.xbias.xmkb.nsg13_hv_pmos[ids] from=5n to=10n
meas tran cascode_a avg @n.xdut.xbias.xmcbs.nsg13_hv_nmos[ids] from=5n to=10n
meas tran line_tx_a avg @n.xdut.xdtx.xms.nsg13_hv_pmos[ids] from=5n to=10n
meas tran line_rx_a avg @n.xdut.xdrx.xms.nsg13_hv_pmos[ids] from=5n to=10n
meas tran ref_tx_a avg @n.xdut.xbias.xmdt.nsg13_hv_pmos[ids] from=5n to=10n
meas tran ref_rx_a avg @n.xdut.xbias.xmdr.nsg13_hv_pmos[ids] from=5n to=10n
meas tran pin_v avg v(iref) from=5n to=10n
let pd_vcc_ua = -1e6*vcc_a
let pd_vddh_ua = -1e6*vddh_a
let pd_current_ua = pd_vcc_ua + pd_vddh_ua
let pd_diode_ua = 1e6*abs(diode_a)
let pd_x100_ua = 1e6*abs(x100_a)
let pd_bias_branches_ua = 1e6*(abs(follower_a) + abs(vkb_a) + abs(cascode_a))
let pd_line_drivers_ua = 1e6*(abs(line_tx_a) + abs(line_rx_a))
let pd_reference_followers_ua = 1e6*(abs(ref_tx_a) + abs(ref_rx_a))
let pd_rest_ua = pd_current_ua - pd_diode_ua
let pd_iref_v = pin_v
print pd_vcc_ua pd_vddh_ua pd_current_ua pd_diode_ua pd_rest_ua pd_x100_ua pd_bias_branches_ua pd_line_drivers_ua pd_reference_followers_ua pd_iref_v
.endc
.end
