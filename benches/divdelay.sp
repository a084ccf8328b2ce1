Tetvane divider delay bench: ring tap to fb through the prescaler and counter
.include header.spice
.include cells.spice
.include stimulus.spice

* SUPPLY AND BIAS
* The supply ramps up in 1 ns and the run starts from zero (uic), because the
* prescaler's and counter's dynamic nodes give ngspice no operating point.
Bdd vdd 0 V = {vdd} * 0.5 * (1 + tanh((time - 0.5n) / 0.23n))
Bbias 0 ibias I = 10u * 0.5 * (1 + tanh((time - 0.5n) / 0.23n))
Ven en 0 {vdd}
xbias ibias en vbn vbpcp vbncp vdd 0 bias

* OSCILLATOR
Vc vc 0 {vlevel}
Vband0 band0 0 {band0 * vdd}
Vband1 band1 0 {band1 * vdd}
Vband2 band2 0 {band2 * vdd}
xregulator vc vreg en vbn vdd 0 regulator
xring vreg r0 r1 r2 r3 r4 r5 r6 r7 band0 band1 band2 vdd 0 ring
xtaps r0 r1 r2 r3 r4 r5 r6 r7 t0 t1 t2 t3 t4 t5 t6 t7 vdd 0 taps
xload0 t0 vdd 0 tapload
xload1 t1 vdd 0 tapload
xload2 t2 vdd 0 tapload
xload3 t3 vdd 0 tapload
xload5 t5 vdd 0 tapload
xload6 t6 vdd 0 tapload
xload7 t7 vdd 0 tapload

* DIVIDER
* The counter divides by M = 5 (msel = 0) and leaves restart at trestart.
xdiv2 t4 d2 vdd 0 div2
Brestart restartsource 0 V = {vdd} * 0.5 * (1 - tanh((time - {trestart}) / 9.1p))
Rrestart restartsource restart 1k
Vmsel0 msel0 0 0
Vmsel1 msel1 0 0
xcounter d2 msel0 msel1 restart fb vdd 0 counter

* FB LOAD
* The detector's clock gates (4 fins) and the logic input.
Nfbloadn 0 fb 0 0 nmos_lvt l=20n nfin=2 $ detector clock nmos
Nfbloadp vdd fb vdd vdd pmos_lvt l=20n nfin=2 $ detector clock pmos
Cfb fb 0 0.5f

* WIRES BETWEEN BLOCKS
Cw_ibias ibias 0 {1f*cscale*wscale}
Cw_vbn vbn 0 {1f*cscale*wscale}
Cw_vc vc 0 {1f*cscale*wscale}
Cw_vreg vreg 0 {1f*cscale*wscale}
Cw_r0 r0 0 {1f*cscale*wscale}
Cw_r1 r1 0 {1f*cscale*wscale}
Cw_r2 r2 0 {1f*cscale*wscale}
Cw_r3 r3 0 {1f*cscale*wscale}
Cw_r4 r4 0 {1f*cscale*wscale}
Cw_r5 r5 0 {1f*cscale*wscale}
Cw_r6 r6 0 {1f*cscale*wscale}
Cw_r7 r7 0 {1f*cscale*wscale}
Cw_t0 t0 0 {1f*cscale*wscale}
Cw_t1 t1 0 {1f*cscale*wscale}
Cw_t2 t2 0 {1f*cscale*wscale}
Cw_t3 t3 0 {1f*cscale*wscale}
Cw_t4 t4 0 {1f*cscale*wscale}
Cw_t5 t5 0 {1f*cscale*wscale}
Cw_t6 t6 0 {1f*cscale*wscale}
Cw_t7 t7 0 {1f*cscale*wscale}
Cw_d2 d2 0 {1f*cscale*wscale}
Cw_fb fb 0 {1f*cscale*wscale}
Cw_restart restart 0 {1f*cscale*wscale}

* the ring's start-up kick starts let go, as in a ring that runs
.ic v(r0)=0 v(r4)={vlevel} v(r1)=0 v(r5)={vlevel} v(xring.xkick.kick)={vlevel}
.tran 1p {tstop} 0 {tmax} uic
.control
run
set wr_singlescale
set wr_vecnames
option numdgt=12
wrdata wave.txt v(t4) v(fb)
* every net of the tap, prescaler and counter on the feedback path, for the edge
* noise snapshots
wrdata nets.txt v(r0) v(r1) v(r2) v(r3) v(r4) v(r5) v(r6) v(r7) v(xtaps.xshift0.xa) v(xtaps.xshift0.xb) v(t0) v(t4) v(d2) v(fb) v(restart) v(msel0) v(msel1) v(xdiv2.stack) v(xdiv2.qb) v(xdiv2.latch) v(xdiv2.eval) v(xdiv2.foot) v(xdiv2.tail) v(xdiv2.qn) v(xcounter.msel0n) v(xcounter.msel1n) v(xcounter.d1) v(xcounter.nhi) v(xcounter.q4) v(xcounter.q3) v(xcounter.nhix) v(xcounter.q1n) v(xcounter.nlo) v(xcounter.q2) v(xcounter.nlox) v(xcounter.prst) v(xcounter.pmid) v(xcounter.phi) v(xcounter.phix) v(xcounter.plo) v(xcounter.plox) v(xcounter.stack1) v(xcounter.latch1) v(xcounter.eval1) v(xcounter.foot1) v(xcounter.tail1) v(xcounter.stack2) v(xcounter.latch2) v(xcounter.eval2) v(xcounter.foot2) v(xcounter.tail2) v(xcounter.q2n) v(xcounter.stack3) v(xcounter.latch3) v(xcounter.eval3) v(xcounter.foot3) v(xcounter.tail3) v(xcounter.q3n) v(xcounter.stack4) v(xcounter.latch4) v(xcounter.eval4) v(xcounter.foot4) v(xcounter.tail4)
.endc
.end
