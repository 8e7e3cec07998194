.subckt rostrx_core com_p com_n mid_p mid_n ant_p ant_n btx brx vss

* STAGES
xs1 com_p com_n mid_p mid_n btx brx vss rostrx_stage nx=4 re_tx=320 re_rx=240    ; common-mode degeneration, 2 mA a device in TX
xs2 mid_p mid_n ant_p ant_n btx brx vss rostrx_stage nx=20 re_tx=320 re_rx=240   ; 10 mA a device in TX for the compression point

* COM LOADING
* Lowers the Q of the com node, which is the TX input and the RX output, so
* that one match serves both modes across 26.5 to 29.5 GHz. It sits after the
* RX gain, so it adds little to the RX noise figure.
xrcom com_p com_n vss rppd w=1u l=4.26u   ; 1.16 kohm differential

* LINE DECOUPLING
xcbtx btx vss cap_cmim w=36u l=36u   ; 2 pF, the line driver is sized against it
xcbrx brx vss cap_cmim w=36u l=36u
.ends rostrx_core
