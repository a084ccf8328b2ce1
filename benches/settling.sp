Tetvane settling bench: detector, pump, filter and preset on transistors, oscillator and divider behavioural
.include header.spice
.include cells.spice
.include oscillator.spice
.include stimulus.spice

* SUPPLY AND BIAS
* The supply ramps up in 1 ns and the run starts from zero (uic), because the
* detector's dynamic nodes give ngspice no operating point.
Bdd vdd 0 V = {vdd} * 0.5 * (1 + tanh((time - 0.5n) / 0.23n))
Bbias 0 ibias I = 10u * 0.5 * (1 + tanh((time - 0.5n) / 0.23n))
Ven en 0 {vdd}
xbias ibias en vbn vbpcp vbncp vdd 0 bias

* REFERENCE
* A 250 MHz square wave with 20 ps edges (10 to 90%) from a 50 ohm source. It
* is a smooth function, held low until a quarter period before its first edge
* at tfirst, because ngspice can stop with a time step too small when a time
* point lands within rounding of a PULSE or PWL breakpoint. From tstep on its
* frequency is higher by fstep, the phase bending over in about 50 ps.
Bref refsource 0 V = time < {tfirst - 1n} ? 0 : {vdd} * 0.5 * (1 + tanh(70 * sin(1.570796327e9 * (time - {tfirst})
+ + 6.283185307 * {fstep} * (time - {tstep}) * 0.5 * (1 + tanh((time - {tstep}) / 50p)))))
Rref refsource ref 50
xrefrx ref refo vdd 0 refrx

* LOOP
xpfd refo fb up upb dn dnb near vdd 0 pfd
xpump up upb dn dnb hold icp0 icp1 icp2 icp3 icp4 vc vbn vbpcp vbncp vdd 0 pump
xfilter vc vc1 0 filter
xpreset pre vc vc1 vbn vdd 0 preset
xoscillator vc fbsource vdd 0 oscillator f0={f0} k1={k1} k2={k2} k3={k3} v0={v0} n=16 tstart={tstart}
Rfb fbsource fb 1k

* CONTROLS
Vpre pre 0 0
Bhold hold 0 V = {vdd} * 0.5 * (1 - tanh((time - {thold}) / 9.1p))
Vicp0 icp0 0 {icp0 * vdd}
Vicp1 icp1 0 {icp1 * vdd}
Vicp2 icp2 0 {icp2 * vdd}
Vicp3 icp3 0 {icp3 * vdd}
Vicp4 icp4 0 {icp4 * vdd}

* WIRES AND LOADS
Cw_refo refo 0 {1f*cscale*wscale}
Cw_fb fb 0 {1f*cscale*wscale}
Cw_up up 0 {1f*cscale*wscale}
Cw_upb upb 0 {1f*cscale*wscale}
Cw_dn dn 0 {1f*cscale*wscale}
Cw_dnb dnb 0 {1f*cscale*wscale}
Cw_vc vc 0 {1f*cscale*wscale}
Cw_vc1 vc1 0 {1f*cscale*wscale}
Cnear near 0 1.5f
Cregulator vc 0 0.5f

* PRESET STATE
* The divider's phase waits a quarter turn before its first rising edge.
.ic v(vc)={vlock} v(vc1)={vlock} v(xoscillator.cosine)=0 v(xoscillator.sine)=-1

.save v(refo) v(fb) v(vc) v(vc1) v(near) i(bdd)
.tran 1p {tstop} 0 {tmax} uic
.control
run
set wr_singlescale
set wr_vecnames
option numdgt=12
wrdata wave.txt v(refo) v(fb) v(vc) v(vc1) v(near) i(bdd)
.endc
.end
