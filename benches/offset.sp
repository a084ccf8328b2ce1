Tetvane offset bench: detector and pump with VC held, for the phase offset that balances their charge
.include header.spice
.include cells.spice
.include stimulus.spice

* SUPPLY AND BIAS
* The run starts from zero (uic), because the detector has no operating point.
Bdd vdd 0 V = {vdd} * 0.5 * (1 + tanh((time - 0.5n) / 0.23n))
Bbias 0 ibias I = 10u * 0.5 * (1 + tanh((time - 0.5n) / 0.23n))
Ven en 0 {vdd}
xbias ibias en vbn vbpcp vbncp vdd 0 bias

* REFERENCE AND FEEDBACK
* Both 250 MHz with 20 ps edges through 1 kohm. The feedback lags by tshift
* for the first four cycles and by tshift + 20 ps after, the step made while
* both clocks are low.
Bref refsource 0 V = time < {tfirst - 1n} ? 0 : {vdd} * 0.5 * (1 + tanh(70 * sin(1.570796327e9 * (time - {tfirst}))))
Bfb fbsource 0 V = time < {tfirst - 1n} ? 0 : {vdd} * 0.5 * (1 + tanh(70 * sin(1.570796327e9 * (time - {tfirst} - {tshift} - 10p * (1 + tanh((time - {tfirst} - 14.5n) / 50p))))))
Rref refsource refo 1k
Rfb fbsource fb 1k

* DETECTOR AND PUMP
* The pump is held until the bias has settled. VC is held at the lock voltage,
* and the charge into it is what the loop would integrate.
Bhold hold 0 V = {vdd} * 0.5 * (1 - tanh((time - {tfirst} + 2n) / 9.1p))
xpfd refo fb up upb dn dnb near vdd 0 pfd
xpump up upb dn dnb hold icp0 icp1 icp2 icp3 icp4 vc vbn vbpcp vbncp vdd 0 pump
Vc vc 0 {vlock}
Vicp0 icp0 0 0
Vicp1 icp1 0 {vdd}
Vicp2 icp2 0 {vdd}
Vicp3 icp3 0 {vdd}
Vicp4 icp4 0 0

* WIRES AND LOADS
Cw_refo refo 0 {1f*cscale*wscale}
Cw_fb fb 0 {1f*cscale*wscale}
Cw_up up 0 {1f*cscale*wscale}
Cw_upb upb 0 {1f*cscale*wscale}
Cw_dn dn 0 {1f*cscale*wscale}
Cw_dnb dnb 0 {1f*cscale*wscale}
Cw_vbn vbn 0 {1f*cscale*wscale}
Cnear near 0 1.5f

.save v(refo) v(fb) i(vc)
.tran 1p {tstop} 0 2p uic
.control
run
set wr_singlescale
set wr_vecnames
option numdgt=12
wrdata wave.txt v(refo) v(fb) i(vc)
.endc
.end
