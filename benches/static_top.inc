* SUPPLIES
* vcc and vss each reach the macro through a stated 100 pH and 0.2 ohm, so
* that the common mode never sees an ideal supply or ground. Ports, supplies,
* the reference and the controls return to node 0, the bench ground.
vcc vcc_source 0 {vdd}
rsupply vcc_source vcc_feed 0.2
lsupply vcc_feed vcc 100p
rground vss_feed 0 0.2
lground vss vss_feed 100p
vddh vddh 0 {vddh}

* BENCH REFERENCE CURRENT
* The bench's own PTAT reference, 5 uA at 27 C, sunk from the iref pin. Its
* output is a current source with a real compliance: the current falls off
* below about 0.3 V on the pin (99.5% at 0.3 V, 76% at 0.1 V), as a cascoded
* NMOS sink's would, so the pin's voltage in every state is the circuit's.
biref iref 0 i=5u*(temper+273.15)/300.15*tanh(v(iref)/0.1)

* MODE
* Static controls at logic levels through 50 ohm. txmode = 1 is TX with its
* line released, txmode = 0 is RX, changed by alterparam and reset. bias = 1
* runs the bias generator, and bias = 0 powers it down with every control
* low.
.param txmode=1 bias=1
vtxb txb_source 0 {vdd*txmode*bias}
vtxo txo_source 0 {vdd*txmode*bias}
vrxb rxb_source 0 {vdd*(1-txmode)*bias}
vrxo rxo_source 0 {vdd*(1-txmode)*bias}
vbon bon_source 0 {vdd*bias}
rtxb txb_source tx_bias 50
rtxo txo_source tx_on 50
rrxb rxb_source rx_bias 50
rrxo rxo_source rx_on 50
rbon bon_source bias_on 50

* DEVICE UNDER TEST
.include ../cells/rostrx.sp
xdut com_p com_n ant_p ant_n vcc vddh vss iref tx_bias tx_on rx_bias rx_on bias_on rostrx
