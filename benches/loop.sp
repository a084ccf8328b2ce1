Tetvane loop bench: the whole loop on transistors at N = 16
.include header.spice
.include cells.spice
.include tetvane.spice
.include stimulus.spice

* SUPPLY AND BIAS
* The supply ramps up in 1 ns and the run starts from zero (uic), because the
* dynamic nodes of the detector and dividers give ngspice no operating point.
Bdd vdd 0 V = {vdd} * 0.5 * (1 + tanh((time - 0.5n) / 0.23n))
Bbias 0 ibias I = 10u * 0.5 * (1 + tanh((time - 0.5n) / 0.23n))

* REFERENCE
* A 250 MHz square wave with 20 ps edges (10 to 90%) from a 50 ohm source. It
* is a smooth function, held low until a quarter period before its first edge
* at tfirst, because ngspice can stop with a time step too small when a time
* point lands within rounding of a PULSE or PWL breakpoint. From tstep on its
* frequency is higher by fstep, the phase bending over in about 50 ps.
* The times of the first edge and of the hold's end are node voltages, in
* nanoseconds from 1 us, so that a run that finds its own first feedback edge
* can set them as it goes. Zero, the solver's first guess, then means "not
* yet", and the guess gives the sources below no slope to follow. Either node
* in seconds stopped the first time point.
Vtfirst firstedge 0 {(tfirst - 1u) * 1e9}
Vthold holdend 0 {(thold - 1u) * 1e9}
Bref refsource 0 V = time < v(firstedge) * 1n + 1u - 1n ? 0 : {vdd} * 0.5 * (1 + tanh(70 * sin(1.570796327e9 * (time - v(firstedge) * 1n - 1u)
+ + 6.283185307 * {fstep} * (time - {tstep}) * 0.5 * (1 + tanh((time - {tstep}) / 50p)))))
Rref refsource ref 50

* CONTROLS
* Static levels from the logic, each through 1 kohm. The counter is held in
* restart until trestart and the pump in hold until thold, each released with
* a 20 ps edge. The hold keeps a detector state left from power-up off the
* filter, and ends after the first reference edge has reset the detector.
Brestart restartsource 0 V = {vdd} * 0.5 * (1 - tanh((time - {trestart}) / 9.1p))
Rrestart restartsource restart 1k
Ven ensource 0 {vdd}
Ren ensource en 1k
Vregen regensource 0 {vdd}
Rregen regensource regen 1k
Vpre presource 0 0
Rpre presource pre 1k
Bhold holdsource 0 V = {vdd} * 0.5 * (1 - tanh((time - v(holdend) * 1n - 1u) / 9.1p))
Rhold holdsource hold 1k
Vicp0 icp0source 0 {icp0 * vdd}
Ricp0 icp0source icp0 1k
Vicp1 icp1source 0 {icp1 * vdd}
Ricp1 icp1source icp1 1k
Vicp2 icp2source 0 {icp2 * vdd}
Ricp2 icp2source icp2 1k
Vicp3 icp3source 0 {icp3 * vdd}
Ricp3 icp3source icp3 1k
Vicp4 icp4source 0 {icp4 * vdd}
Ricp4 icp4source icp4 1k
Vband0 band0source 0 {band0 * vdd}
Rband0 band0source band0 1k
Vband1 band1source 0 {band1 * vdd}
Rband1 band1source band1 1k
Vband2 band2source 0 {band2 * vdd}
Rband2 band2source band2 1k
Vmsel0 msel0source 0 {msel0 * vdd}
Rmsel0 msel0source msel0 1k
Vmsel1 msel1source 0 {msel1 * vdd}
Rmsel1 msel1source msel1 1k
Vseltap selsource 0 {vdd}
Rsel0tap selsource sel0tap 1k
Rsel90tap selsource sel90tap 1k
Voff offsource 0 0
Rsel0ref offsource sel0ref 1k
Rsel90ref offsource sel90ref 1k
Rclr0tap offsource clr0tap 1k
Rclr0ref offsource clr0ref 1k
Rclr90tap offsource clr90tap 1k
Rclr90ref offsource clr90ref 1k

* DESIGN
xdut vdd 0 ref ibias clk0 clk90 ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7
+ en regen pre hold icp0 icp1 icp2 icp3 icp4 band0 band1 band2 msel0 msel1 restart
+ sel0tap sel0ref clr0tap clr0ref sel90tap sel90ref clr90tap clr90ref
+ refo fb near dn ack0tap ack0ref ack90tap ack90ref tetvane

* LOADS
Cclk0 clk0 0 10f
Cclk90 clk90 0 10f
Cph0 ph0 0 1f
Cph1 ph1 0 1f
Cph2 ph2 0 1f
Cph3 ph3 0 1f
Cph4 ph4 0 1f
Cph5 ph5 0 1f
Cph6 ph6 0 1f
Cph7 ph7 0 1f
Cnear near 0 0.5f
Cdn dn 0 0.5f
Cfb fb 0 0.5f
Crefo refo 0 0.5f
Cack0tap ack0tap 0 0.5f
Cack0ref ack0ref 0 0.5f
Cack90tap ack90tap 0 0.5f
Cack90ref ack90ref 0 0.5f

* PRESET STATE
* VC and C1 start at this corner's lock voltage, and the ring is given a
* running state to start from. The ring's start-up kick starts let go, since
* it would otherwise pull r4 and r5 for the first 10 ns of a ring that runs.
.ic v(xdut.vc)={vlock} v(xdut.vc1)={vlock} v(xdut.r0)=0 v(xdut.r4)={vlock} v(xdut.r1)=0 v(xdut.r5)={vlock}
+ v(xdut.xring.xkick.kick)={vlock}

Vhalf half 0 {vdd / 2}

.save v(refo) v(fb) v(xdut.vc) v(xdut.vc1) v(xdut.vreg) v(near) v(clk0) v(clk90) v(xdut.up) v(dn) i(bdd)
.save v(firstedge) v(holdend) v(half) v(restartsource)
* KLU solves this deck about a fifth faster than the default solver, with the
* same waveforms to a microvolt.
.options klu
.tran 1p {tstop} 0 {tmax} uic
.control
* FIRST FEEDBACK EDGE
* With findedge set, the reference stays off until the first feedback edge
* after the restart, and is then placed lag behind it, with the hold ending
* 0.5 ns after it. This saves a probe run that repeats the restart.
if findedge > 0
  stop when v(restartsource) < v(half)
  run
  delete all
  stop when v(fb) > v(half)
  resume
  let last = length(time) - 1
  let tedge = time[last-1] + (v(half)[last] - v(fb)[last-1]) / (v(fb)[last] - v(fb)[last-1]) * (time[last] - time[last-1])
  alter vtfirst dc = (tedge + lag - receiver - 1u) * 1e9
  alter vthold dc = (tedge + 0.5n - 1u) * 1e9
  let tend = tedge + lag - receiver + length
  delete all
  stop when time > tend
  resume
else
  run
end
set wr_singlescale
set wr_vecnames
option numdgt=12
wrdata wave.txt v(refo) v(fb) v(xdut.vc) v(xdut.vc1) v(xdut.vreg) v(near) v(clk0) v(clk90) v(xdut.up) v(dn) i(bdd) v(firstedge) v(holdend)
.endc
.end
