Tetvane detector bench: receiver, detector and pump, feedback offset stepped each cycle
.include header.spice
.include cells.spice
.include stimulus.spice

* SUPPLY AND BIAS
* The supply ramps up in 1 ns and the run starts from zero (uic), because the
* detector's dynamic nodes give ngspice no operating point.
Bdd vdd 0 V = {vdd} * 0.5 * (1 + tanh((time - 0.5n) / 0.23n))
Bbias 0 ibias I = 10u * 0.5 * (1 + tanh((time - 0.5n) / 0.23n))
Ven en 0 {vdd}
xbias ibias en vbn vbpcp vbncp vdd 0 bias

* REFERENCE
* 250 MHz with 20 ps edges from a 50 ohm source, through the receiver.
Bref refsource 0 V = time < {tfirst - 1n} ? 0 : {vdd} * 0.5 * (1 + tanh(70 * sin(1.570796327e9 * (time - {tfirst}))))
Rref refsource ref 50
xrefrx ref refo vdd 0 refrx

* FEEDBACK
* The counter's output inverter, driven with the feedback's complement. The
* function shift(t) from the stimulus moves its edges by a set offset in each
* cycle, stepping while both clocks are low.
Bfb fbsource 0 V = time < {tfirst - 1n} ? {vdd} : {vdd} * 0.5 * (1 - tanh(70 * sin(1.570796327e9 * (time - {tfirst} - shift(time)))))
Nfbn fb fbsource 0 0 nmos_lvt l=20n nfin=3 $ as the counter's output buffer
Nfbp fb fbsource vdd vdd pmos_lvt l=20n nfin=3 $ as the counter's output buffer

* DETECTOR AND PUMP
* VC is held at the middle of the window, and the pump runs at code 14.
xpfd refo fb up upb dn dnb near vdd 0 pfd
xpump up upb dn dnb hold icp0 icp1 icp2 icp3 icp4 vc vbn vbpcp vbncp vdd 0 pump
Vvc vc 0 {vlevel}
Vhold hold 0 0
Vicp0 icp0 0 0
Vicp1 icp1 0 {vdd}
Vicp2 icp2 0 {vdd}
Vicp3 icp3 0 {vdd}
Vicp4 icp4 0 0

* LOGIC INPUTS AND WIRES
Cnear near 0 0.5f
Cdn dn 0 0.5f
Cw_ref ref 0 {1f*cscale*wscale}
Cw_refo refo 0 {1f*cscale*wscale}
Cw_fb fb 0 {1f*cscale*wscale}
Cw_up up 0 {1f*cscale*wscale}
Cw_upb upb 0 {1f*cscale*wscale}
Cw_dn dn 0 {1f*cscale*wscale}
Cw_dnb dnb 0 {1f*cscale*wscale}
Cw_near near 0 {1f*cscale*wscale}
Cw_ibias ibias 0 {1f*cscale*wscale}
Cw_vbn vbn 0 {1f*cscale*wscale}
Cw_vbpcp vbpcp 0 {1f*cscale*wscale}
Cw_vbncp vbncp 0 {1f*cscale*wscale}

.tran 1p {tstop} 0 {tmax} uic
.control
run
set wr_singlescale
set wr_vecnames
option numdgt=12
wrdata wave.txt v(refo) v(fb) v(up) v(dn) v(near) i(vvc)
* every net of the receiver and detector, for the edge noise snapshots
wrdata nets.txt v(ref) v(refo) v(fb) v(up) v(dn) v(near) v(xrefrx.mid) v(upb) v(dnb) v(xpfd.xus) v(xpfd.qu) v(xpfd.qd) v(xpfd.xu) v(xpfd.xum) v(xpfd.yu) v(xpfd.yus) v(xpfd.xds) v(xpfd.xd) v(xpfd.xdm) v(xpfd.yd) v(xpfd.yds) v(xpfd.pu) v(xpfd.pd) v(xpfd.eithers) v(xpfd.eitherb) v(xpfd.stretchs) v(xpfd.stretchb) v(xpfd.stretch) v(xpfd.stretchr) v(xpfd.sampleb) v(xpfd.sample) v(xpfd.f1s) v(xpfd.f1) v(xpfd.f2) v(xpfd.f2s) v(xpfd.f3) v(xpfd.f3s)
.endc
.end
