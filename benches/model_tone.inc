* LEVELS
* Written for each run: the available power in dBm of each mode's staircase
* (level_tx, level_rx) and tstop.
.include tone_levels.inc

* SOURCE AND LOAD
* A 28 GHz tone through 100 ohm differential at the mode's input, 100 ohm at
* its output. txmode stays bare in the B source: numparam pastes {1-txmode}
* into an expression without parentheses.
.param fin=28g
bemf emf 0 v = sqrt(0.8*10**((txmode*v(level_tx) + (1-txmode)*v(level_rx))/10))*sin(2*3.141592653589793*fin*time)
rin emf 0 1meg
ecom_p scom_p 0 emf 0 {0.5*txmode}
ecom_n scom_n 0 emf 0 {-0.5*txmode}
eant_p sant_p 0 emf 0 {0.5*(1-txmode)}
eant_n sant_n 0 emf 0 {-0.5*(1-txmode)}
rcom_p scom_p com_p 50
rcom_n scom_n com_n 50
rant_p sant_p ant_p 50
rant_n sant_n ant_n 50
