rostrx tank model, differential Q at 28 GHz

* The three tanks and the ant port inductor of the top cell, each driven
* across p and n with its tap grounded.
xcom com_p com_n com_tap ind_ct l=188p
xmid mid_p mid_n mid_tap ind_ct l=100p
xant ant_p ant_n ant_tap ind_ct l=74p
xport port_p port_n port_tap ind_ct l=253p
vcom com_p com_n dc 0 ac 1
vmid mid_p mid_n dc 0 ac 1
vant ant_p ant_n dc 0 ac 1
vport port_p port_n dc 0 ac 1
vcomtap com_tap 0 0
vmidtap mid_tap 0 0
vanttap ant_tap 0 0
vporttap port_tap 0 0
rcom com_n 0 1g
rmid mid_n 0 1g
rant ant_n 0 1g
rport port_n 0 1g

.control
ac lin 1 28g 28g
let zcom = -1/i(vcom)
let zmid = -1/i(vmid)
let zant = -1/i(vant)
let zport = -1/i(vport)
let q = vector(4)
let q[0] = imag(zcom)/real(zcom)
let q[1] = imag(zmid)/real(zmid)
let q[2] = imag(zant)/real(zant)
let q[3] = imag(zport)/real(zport)
let q_diff_min = vecmin(q)
let q_diff_max = vecmax(q)
print q_diff_min q_diff_max
.endc
.end
