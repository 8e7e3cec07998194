rostrx core with its tanks, TX reverse isolation at 28 GHz

* SUPPLIES
* vcc and vss reach the core through a stated 100 pH and 0.2 ohm each.
vcc vcc_source 0 {vdd}
rvcc vcc_source vcc_feed 0.2
lvcc vcc_feed vcc 100p
rvss vss vss_feed 0.2
lvss vss_feed 0 100p

* TX LINE
* The bench's own reference in place of the bias cell and line driver. A PTAT
* current, 500 uA at 27 C, runs into a diode-connected Nx = 1 device with the
* stage's base and emitter resistors scaled to Nx = 1, so the line sits at the
* reference base voltage of each corner.
bbtx 0 btx i=500u*(temper+273.15)/300.15
xqref btx bref eref vss npn13G2 Nx=1
xrbref btx bref vss rppd w=1u l=30.87u      ; 8 kohm, as xrtx_p at nx = 1
xreref eref vss vss rppd w=0.62u l=0.5u     ; 320 ohm, as xret of the bias cell

* RX LINE
* Held at vss, as its line driver's pull-down holds it in TX.
rbrx brx vss 100

* CORE
xcore com_c_p com_c_n mid_p mid_n ant_c_p ant_c_n btx brx vss rostrx_core

* TANKS AND TAP FEEDS
* As in cells/rostrx.sp.
xlcom com_c_p com_c_n tcom ind_ct l=188p
xlmid mid_p mid_n tmid ind_ct l=100p
xlant ant_c_p ant_c_n tant ind_ct l=74p
xdcom tcom dcom cap_cmim w=36u l=36u
xrdcom dcom vss vss rppd w=28.4u l=0.5u
xdmid tmid dmid cap_cmim w=36u l=36u
xrdmid dmid vss vss rppd w=28.4u l=0.5u
xdant tant dant cap_cmim w=36u l=36u
xrdant dant vss vss rppd w=28.4u l=0.5u
xrfcom tcom vcc vss rppd w=39.73u l=0.5u
xrfmid tmid vcc vss rppd w=39.73u l=0.5u
xrfant tant vcc vss rppd w=19.87u l=0.5u

* PORT MATCH
xcscom_p com_p com_c_p cap_cmim w=7.86u l=7.86u
xcscom_n com_n com_c_n cap_cmim w=7.86u l=7.86u
xcsant_p ant_p ant_c_p cap_cmim w=8.3u l=8.3u
xcsant_n ant_n ant_c_n cap_cmim w=8.3u l=8.3u
xlantp ant_p ant_n vss ind_ct l=253p
xrcoml_p com_c_p ccoml vss rppd w=1u l=1.157u
xrcoml_n ccoml com_c_n vss rppd w=1u l=1.157u
xccoml ccoml vss cap_cmim w=14.09u l=14.09u
xrant ant_c_p ant_c_n vss rppd w=1u l=4.398u

* PORTS
v1 com_p 0 dc 0 ac 1 portnum 1 z0 50
v2 com_n 0 dc 0 ac 1 portnum 2 z0 50
v3 ant_p 0 dc 0 ac 1 portnum 3 z0 50
v4 ant_n 0 dc 0 ac 1 portnum 4 z0 50

.control
set num_threads=1
sp lin 3 27.5g 28.5g

* Differential S-parameters of ports 1, 2 (com) and 3, 4 (ant).
let sdd21 = (S_3_1 - S_3_2 - S_4_1 + S_4_2) / 2
let sdd12 = (S_1_3 - S_1_4 - S_2_3 + S_2_4) / 2
let gain = db(sdd21)
let isolation = db(sdd12)
meas sp tx_gain_db find gain at=28e9
meas sp tx_isolation_db find isolation at=28e9
.endc
.end
