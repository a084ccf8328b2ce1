Tetvane spur bench: detector and pump in lock on the loop filter, with the regulator's input on VC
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
* The offset bench's sources: 250 MHz with 20 ps edges through 1 kohm, the
* feedback lagging by shift.
Bref refsource 0 V = {vdd} * 0.5 * (1 + tanh(70 * sin(1.570796327e9 * (time - {tfirst}))))
Bfb fbsource 0 V = {vdd} * 0.5 * (1 + tanh(70 * sin(1.570796327e9 * (time - {tfirst} - {shift}))))
Rref refsource refo 1k
Rfb fbsource fb 1k

* DETECTOR AND PUMP
* Vpump senses the pump's current and adds nothing to the circuit.
xpfd refo fb up upb dn dnb near vdd 0 pfd
xpump up upb dn dnb 0 icp0 icp1 icp2 icp3 icp4 pout vbn vbpcp vbncp vdd 0 pump
Vpump pout vc 0
Vicp0 icp0 0 {icp0 * vdd}
Vicp1 icp1 0 {icp1 * vdd}
Vicp2 icp2 0 {icp2 * vdd}
Vicp3 icp3 0 {icp3 * vdd}
Vicp4 icp4 0 {icp4 * vdd}

* FILTER AND REGULATOR
* Bring stands for the ring: its current and slope at the lock point.
xfilter vc vc1 0 filter
xregulator vc vreg en vbn vdd 0 regulator
Bring vreg 0 I = {iring} + {gring} * (v(vreg) - {vring})

* BREAKPOINTS
* Vmark, in the stimulus, has a corner every 1.5 ps across each pair of rising
* edges and one just ahead of each falling edge. The pulses are then taken in
* steps under 0.8 ps, and the long step between them never runs into an edge,
* which stopped runs with a time step too small at ibias.

* START
* VC is held at the lock voltage through the first pulse, which clears the
* detector's power-up state with a charge of its own, and is let go smoothly
* at trelease, before the clocks fall. C1 then starts level with VC, as it is
* between pulses in lock.
Bstart vc 0 I = (v(vc) - {vlock}) * 0.5 * (1 - tanh((time - {trelease}) / 20p))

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
Cw_vc vc 0 {1f*cscale*wscale}
Cw_vc1 vc1 0 {1f*cscale*wscale}
Cw_vreg vreg 0 {1f*cscale*wscale}
Cnear near 0 1.5f

* STARTING STATE
* Both clocks are low at time zero, and the filter sits at the lock voltage.
* The operating point starts IBIAS and vbn near the bias diode's level. From zero,
* seed 17 at ff_cold found no operating point through the slvt bias switch.
.nodeset v(ibias)=0.35 v(vbn)=0.35
.ic v(xpfd.yu)={vdd} v(xpfd.yd)={vdd} v(xpfd.f3)=0 v(vc)={vlock} v(vc1)={vlock}

* The offset bench's tolerances, and reltol tightened from 1e-3, at which the
* charge of one pulse moved by up to 3 aC from cycle to cycle. With it the
* operating point of seed 1 at ff_cold needed more than the default 100
* iterations.
.options abstol=1e-13 chgtol=1e-17 reltol=3e-4 itl1=500 method=trap
.save v(refo) v(fb) v(vc) v(vc1) v(vreg) i(vpump)
.tran 1p {tstop} 0 {tmax}
.control
run
set wr_singlescale
set wr_vecnames
option numdgt=12
wrdata wave.txt v(refo) v(fb) v(vc) v(vc1) v(vreg) i(vpump)
.endc
.end
