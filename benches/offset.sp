Tetvane offset bench: detector and pump with VC held, for the phase offset that balances their charge
.include header.spice
.include cells.spice
.include stimulus.spice

* SUPPLY AND BIAS
* The run starts from the operating point, so the bias needs no settling time.
Vdd vdd 0 {vdd}
Ibias 0 ibias 10u
Ven en 0 {vdd}
xbias ibias en vbn vbpcp vbncp vdd 0 bias

* REFERENCE AND FEEDBACK
* Both 250 MHz with 20 ps edges through 1 kohm, first rising edges near tfirst.
* The feedback lags by shift0 in the first cycle and moves by step1 and step2
* into the next two, each step made while both clocks are low. Each parameter
* stands alone in its braces, because a brace expression on a negative value
* came out with the wrong sign here.
Bref refsource 0 V = {vdd} * 0.5 * (1 + tanh(70 * sin(1.570796327e9 * (time - {tfirst}))))
Bfb fbsource 0 V = {vdd} * 0.5 * (1 + tanh(70 * sin(1.570796327e9 * (time - {tfirst} - {shift0}
+ - {step1} * 0.5 * (1 + tanh((time - {tfirst} - 2.5n) / 50p))
+ - {step2} * 0.5 * (1 + tanh((time - {tfirst} - 6.5n) / 50p))))))
Rref refsource refo 1k
Rfb fbsource fb 1k

* DETECTOR AND PUMP
* VC is held at the lock voltage, and the charge into it is what the loop
* would integrate.
xpfd refo fb up upb dn dnb near vdd 0 pfd
xpump up upb dn dnb 0 icp0 icp1 icp2 icp3 icp4 vc vbn vbpcp vbncp vdd 0 pump
Vc vc 0 {vlock}
Vicp0 icp0 0 {icp0 * vdd}
Vicp1 icp1 0 {icp1 * vdd}
Vicp2 icp2 0 {icp2 * vdd}
Vicp3 icp3 0 {icp3 * vdd}
Vicp4 icp4 0 {icp4 * vdd}

* WIRES AND LOADS
Cw_ibias ibias 0 {1f*cscale*wscale}
Cw_refo refo 0 {1f*cscale*wscale}
Cw_fb fb 0 {1f*cscale*wscale}
Cw_up up 0 {1f*cscale*wscale}
Cw_upb upb 0 {1f*cscale*wscale}
Cw_dn dn 0 {1f*cscale*wscale}
Cw_dnb dnb 0 {1f*cscale*wscale}
Cw_vbn vbn 0 {1f*cscale*wscale}
Cw_vbpcp vbpcp 0 {1f*cscale*wscale}
Cw_vbncp vbncp 0 {1f*cscale*wscale}
Cnear near 0 1.5f

* STARTING STATE
* Both clocks are low at time zero. The detector's dynamic nodes are given
* their reset state, and the operating point finds the rest.
.ic v(xpfd.yu)={vdd} v(xpfd.yd)={vdd} v(xpfd.f3)=0

* The larger step between edges stopped ngspice with a time step too small at
* ibias until abstol and chgtol were tightened.
.options abstol=1e-13 chgtol=1e-17
.save v(refo) v(fb) i(vc)
.tran 1p {tstop} 0 {tmax}
.control
run
set wr_singlescale
set wr_vecnames
option numdgt=12
wrdata wave.txt v(refo) v(fb) i(vc)
.endc
.end
