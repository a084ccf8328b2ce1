Tetvane receiver bench: reference pin to detector input, with the receiver's loads
.include header.spice
.include cells.spice
.include stimulus.spice

Vdd vdd 0 {vdd}
Bref refsource 0 V = time < 1n ? 0 : {vdd} * 0.5 * (1 + tanh(70 * sin(1.570796327e9 * (time - 2n))))
Rref refsource ref 50
xrefrx ref refo vdd 0 refrx

* LOADS: the detector and both clock switches
Vlow low 0 0
xpfd refo low up upb dn dnb near vdd 0 pfd
xswitch0 low refo low low low low c0 acktap0 ackref0 entap0 vdd 0 clkswitch
xswitch90 low refo low low low low c90 acktap90 ackref90 entap90 vdd 0 clkswitch
Cw_ref ref 0 {1f*cscale*wscale}
Cw_refo refo 0 {1f*cscale*wscale}
Cpin ref 0 {1f*cscale*wscale}

.options rshunt=1e10
.tran 1p 4n 0 2p uic
.control
run
set wr_singlescale
set wr_vecnames
option numdgt=12
wrdata wave.txt v(refsource) v(ref) v(refo)
.endc
.end
