* SUPPLIES
* vcc and vss reach the core through a stated 100 pH and 0.2 ohm each.
vcc vcc_source 0 {vdd}
rvcc vcc_source vcc_feed 0.2
lvcc vcc_feed vcc 100p
rvss vss vss_feed 0.2
lvss vss_feed 0 100p

* LINES
* The bench's own references in place of the bias cell and line drivers, as
* in its TX and RX references: a PTAT current, 500 uA at 27 C, into a
* diode-connected device with the pairs' emitter density and resistors. In
* the idle mode the reference is cut from its line, which is held at vss
* through 100 ohm as by its line driver's pull-down. Both references keep
* their current, because npn13G2 self-heating stalls at zero current.
.param txmode=1
bttref 0 ttref i=500u*(temper+273.15)/300.15
xqtref ttref btref etref vss npn13G2 Nx=1
xrbtref ttref btref vss rppd w=1u l=30.87u      ; 8 kohm, as xrbt
xrttref etref vss vss rppd w=0.62u l=0.5u       ; 320 ohm, as xret
rltx ttref btx {1 + 1g*(1-txmode)}
rhtx btx vss {100 + 1g*txmode}

brrref 0 rrref i=500u*(temper+273.15)/300.15
xqrref rrref brref erref vss npn13G2 Nx=2
xrbrref rrref brref vss rppd w=1u l=15.3u       ; 4 kohm, as xrbr
xrerref erref vss vss rppd w=1.66u l=0.5u       ; 120 ohm, as xrer
rlrx rrref brx {1 + 1g*txmode}
rhrx brx vss {100 + 1g*(1-txmode)}

* CORE
xcore com_c_p com_c_n mid_p mid_n ant_c_p ant_c_n btx brx vss rostrx_core

* TANKS, TAP FEEDS AND PORT MATCH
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
xcscom_p com_p com_c_p cap_cmim w=7.86u l=7.86u
xcscom_n com_n com_c_n cap_cmim w=7.86u l=7.86u
xcsant_p ant_p ant_c_p cap_cmim w=8.3u l=8.3u
xcsant_n ant_n ant_c_n cap_cmim w=8.3u l=8.3u
xlantp ant_p ant_n vss ind_ct l=253p
xrcoml_p com_c_p ccoml vss rppd w=1u l=1.157u
xrcoml_n ccoml com_c_n vss rppd w=1u l=1.157u
xccoml ccoml vss cap_cmim w=14.09u l=14.09u
xrant ant_c_p ant_c_n vss rppd w=1u l=4.398u
