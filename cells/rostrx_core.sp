.subckt rostrx_core com_p com_n mid_p mid_n ant_p ant_n btx brx vss

* STAGES
xs1 com_p com_n mid_p mid_n btx brx vss rostrx_stage nx=4 re_tx=320 re_rx=240    ; common-mode degeneration, 1.2 mA a device in TX
xs2 mid_p mid_n ant_p ant_n btx brx vss rostrx_stage nx=16 re_tx=200 re_rx=200   ; 6.7 mA a device in TX for the compression point

* COM LOADING
* Lowers the Q of the com node, which is the TX input and the RX output, so
* that one match serves both modes across 26.5 to 29.5 GHz. It sits after the
* RX gain, so it adds little to the RX noise figure.
xrcom com_p com_n vss rppd w=1u l=4.26u   ; 1.16 kohm differential

* LINE DECOUPLING
xcbtx btx vss cap_cmim w=36u l=36u   ; 2 pF, the line driver is sized against it
xcbrx brx vss cap_cmim w=36u l=36u

* ESTIMATED WIRE LOADS
* Routing from the tank terminals to the devices, equal on p and n. Extraction of
* the drawn core replaces them.
xwcom_p com_p vss cparasitic c=5f
xwcom_n com_n vss cparasitic c=5f
xwmid_p mid_p vss cparasitic c=8f   ; between the stages, longest run
xwmid_n mid_n vss cparasitic c=8f
xwant_p ant_p vss cparasitic c=8f
xwant_n ant_n vss cparasitic c=8f
.ends rostrx_core
