rostrx bias reference loop gain

* SUPPLIES
vcc vcc 0 dc {vdd}
vddh vddh 0 dc {vddh}

* BENCH REFERENCE CURRENT
* The bench's own PTAT reference, 5 uA at 27 C, sunk from each iref pin,
* with the compliance of a cascoded NMOS sink (the current falls off below
* about 0.3 V on the pin).
biref_tx iref_tx 0 i=5u*(temper+273.15)/300.15*tanh(v(iref_tx)/0.1)
biref_rx iref_rx 0 i=5u*(temper+273.15)/300.15*tanh(v(iref_rx)/0.1)

* LINE LOAD
* Stand-in for the core's bias network on one line, with the TX pairs'
* sizes.
.subckt lineload line vcc vss
xcd line vss cap_cmim w=36u l=36u                  $ 2 pF line decoupling
xq1p vcc b1p e1 vss npn13G2 Nx=4
xq1n vcc b1n e1 vss npn13G2 Nx=4
xr1p line b1p vss rppd w=1u l=7.512u               $ 2 kohm
xr1n line b1n vss rppd w=1u l=7.512u
xre1 e1 vss vss rppd w=4.97u l=0.5u                $ 40 ohm, 320 ohm an emitter
xq2p vcc b2p e2 vss npn13G2 Nx=20
xq2n vcc b2n e2 vss npn13G2 Nx=20
xr2p line b2p vss rppd w=1u l=1.284u               $ 400 ohm
xr2n line b2n vss rppd w=1u l=1.284u
xre2 e2 vss vss rppd w=24.84u l=0.5u               $ 8 ohm
.ends

* CONTROL PATH
.subckt control source out out_n vcc vddh vss
rsource source buffered 50
xbuffer in buffered vcc vss sg13g2_buf_2
xshift in out out_n vcc vddh vss rostrx_shift
.ends

* TX LOOP
* The loop is broken between G and the reference follower gate by a series
* voltage source and a shunt current source, both zero at DC. Two AC runs
* give the voltage and current return ratios, which combine into the loop
* gain by double injection.
vtx_bias tx_bias_src 0 dc {vdd}
vtx_on tx_on_src 0 dc {vdd}
vtx_rxb tx_rxb_src 0 dc 0
vtx_bon tx_bon_src 0 dc {vdd}
xtx_c1 tx_bias_src t_txb t_txb_n vcc vddh 0 control
xtx_c2 tx_on_src t_txo t_txo_n vcc vddh 0 control
xtx_c3 tx_rxb_src t_rxb t_rxb_n vcc vddh 0 control
xtx_c4 tx_bon_src t_bon t_bon_n vcc vddh 0 control
xtx iref_tx t_txb t_txb_n t_rxb t_rxb_n t_bon t_bon_n t_gtx t_ftx t_grx t_grx vcc vddh 0 rostrx_bias
vinj_tx t_ftx t_gtx dc 0 ac 0
iinj_tx 0 t_gtx dc 0 ac 0
xtx_line t_gtx t_btx t_txo_n vddh 0 rostrx_linedrv
xtx_load t_btx vcc 0 lineload
xtx_rxline t_grx t_brx t_rxb_n vddh 0 rostrx_linedrv
xtx_rxload t_brx vcc 0 lineload

* RX LOOP
vrx_bias rx_bias_src 0 dc {vdd}
vrx_on rx_on_src 0 dc {vdd}
vrx_txb rx_txb_src 0 dc 0
vrx_bon rx_bon_src 0 dc {vdd}
xrx_c1 rx_bias_src r_rxb r_rxb_n vcc vddh 0 control
xrx_c2 rx_on_src r_rxo r_rxo_n vcc vddh 0 control
xrx_c3 rx_txb_src r_txb r_txb_n vcc vddh 0 control
xrx_c4 rx_bon_src r_bon r_bon_n vcc vddh 0 control
xrx iref_rx r_txb r_txb_n r_rxb r_rxb_n r_bon r_bon_n r_gtx r_gtx r_grx r_frx vcc vddh 0 rostrx_bias
vinj_rx r_frx r_grx dc 0 ac 0
iinj_rx 0 r_grx dc 0 ac 0
xrx_line r_grx r_brx r_rxo_n vddh 0 rostrx_linedrv
xrx_load r_brx vcc 0 lineload
xrx_txline r_gtx r_btx r_txb_n vddh 0 rostrx_linedrv
xrx_txload r_btx vcc 0 lineload

.options method=gear reltol=1e-4
.control
set num_threads=1
save t_gtx t_ftx r_grx r_frx t_btx r_brx vinj_tx#branch vinj_rx#branch

* VOLTAGE INJECTION
alter vinj_tx acmag = 1
alter vinj_rx acmag = 1
ac dec 40 100k 100g
let tv_tx = -v(t_gtx)/v(t_ftx)
let tv_rx = -v(r_grx)/v(r_frx)

* CURRENT INJECTION
alter vinj_tx acmag = 0
alter vinj_rx acmag = 0
alter iinj_tx acmag = 1
alter iinj_rx acmag = 1
ac dec 40 100k 100g
let ti_tx = -(1 + i(vinj_tx))/i(vinj_tx)
let ti_rx = -(1 + i(vinj_rx))/i(vinj_rx)
let loop_tx = (ac1.tv_tx*ti_tx - 1)/(ac1.tv_tx + ti_tx + 2)
let loop_rx = (ac1.tv_rx*ti_rx - 1)/(ac1.tv_rx + ti_rx + 2)
let freq = real(frequency)
let n = length(freq)

* CROSSOVER SEARCH
* The first fall of |T| through 1. A loop that never crosses keeps its
* index at -1 and prints no margin, so the row fails.
let margin = vector(2)*0
let crossover = vector(2)*0
let found = vector(2)*0
let loop_index = 0
while loop_index < 2
  if loop_index = 0
    let gain_db = db(loop_tx)
    let phase_deg = cph(loop_tx)*180/pi
  else
    let gain_db = db(loop_rx)
    let phase_deg = cph(loop_rx)*180/pi
  end
  let k = 0
  let kx = -1
  while k < n - 1
    if kx < 0
      if gain_db[k] >= 0
        if gain_db[k+1] < 0
          let kx = k
        end
      end
    end
    let k = k + 1
  end
  if kx >= 0
    let share = gain_db[kx]/(gain_db[kx] - gain_db[kx+1])
    let crossover[loop_index] = exp(ln(freq[kx]) + share*(ln(freq[kx+1]) - ln(freq[kx])))
    let margin[loop_index] = 180 + phase_deg[kx] + share*(phase_deg[kx+1] - phase_deg[kx])
    let found[loop_index] = 1
  end
  let loop_index = loop_index + 1
end

let tx_dc_loop_gain_db = db(loop_tx[0])
let rx_dc_loop_gain_db = db(loop_rx[0])
print tx_dc_loop_gain_db rx_dc_loop_gain_db
if found[0] = 1
  let tx_phase_margin_deg = margin[0]
  let tx_crossover_ghz = crossover[0]/1e9
  print tx_phase_margin_deg tx_crossover_ghz
else
  echo "TX loop: no crossover found"
end
if found[1] = 1
  let rx_phase_margin_deg = margin[1]
  let rx_crossover_ghz = crossover[1]/1e9
  print rx_phase_margin_deg rx_crossover_ghz
else
  echo "RX loop: no crossover found"
end
if found[0] + found[1] = 2
  let phase_margin_deg = vecmin(margin)
  print phase_margin_deg
end
.endc
.end
