rostrx whole chain at 28 GHz for the model bench, TX then RX

.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
.include static_top.inc

* PORTS
v1 com_p 0 dc 0 ac 1 portnum 1 z0 50
v2 com_n 0 dc 0 ac 1 portnum 2 z0 50
v3 ant_p 0 dc 0 ac 1 portnum 3 z0 50
v4 ant_n 0 dc 0 ac 1 portnum 4 z0 50

.control
set wr_singlescale
set wr_vecnames

* TX
sp lin 3 27.5g 28.5g
wrdata top_sp_tx.txt S_1_1 S_1_2 S_1_3 S_1_4 S_2_1 S_2_2 S_2_3 S_2_4 S_3_1 S_3_2 S_3_3 S_3_4 S_4_1 S_4_2 S_4_3 S_4_4

* RX
alterparam txmode=0
reset
sp lin 3 27.5g 28.5g
wrdata top_sp_rx.txt S_1_1 S_1_2 S_1_3 S_1_4 S_2_1 S_2_2 S_2_3 S_2_4 S_3_1 S_3_2 S_3_3 S_3_4 S_4_1 S_4_2 S_4_3 S_4_4
quit
.endc
.end
