Tetvane ring level bench: regulator, ring, band bank and taps at one control voltage, with an optional small step
.include header.spice
.include cells.spice
.include stimulus.spice

* SUPPLY AND BIAS
Vdd vdd 0 {vdd}
* IBIAS is 10 uA that cannot pull its pin above VDD, as from the SoC's bias
* generator. An ideal source drove the pin to volts while ngspice stepped the
* sources toward the operating point, which then failed with the level shifters.
Bbias vdd ibias I = 10u * tanh((v(vdd) - v(ibias)) / 50m)
Ven en 0 {vdd}
xbias ibias en vbn vbpcp vbncp vdd 0 bias

* CONTROL VOLTAGE
* vlevel, with a step of vstep at tstep for the regulator's response. The step
* is a smooth function of time, so it puts no breakpoint in the run.
Bc vc 0 V = {vlevel} + {vstep} * 0.5 * (1 + tanh((time - {tstep}) / 10p))
Vband0 band0 0 {band0 * vdd}
Vband1 band1 0 {band1 * vdd}
Vband2 band2 0 {band2 * vdd}

* OSCILLATOR
xregulator vc vreg en vbn vdd 0 regulator
xring vreg r0 r1 r2 r3 r4 r5 r6 r7 band0 band1 band2 vdd 0 ring
xtaps r0 r1 r2 r3 r4 r5 r6 r7 t0 t1 t2 t3 t4 t5 t6 t7 vdd 0 taps

* TAP LOADS
* Each tap carries a copy of the prescaler's clock pin. The phase gates and
* clock switches of the top level change the frequency by under 1e-5.
xload0 t0 vdd 0 tapload
xload1 t1 vdd 0 tapload
xload2 t2 vdd 0 tapload
xload3 t3 vdd 0 tapload
xload4 t4 vdd 0 tapload
xload5 t5 vdd 0 tapload
xload6 t6 vdd 0 tapload
xload7 t7 vdd 0 tapload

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

* The ring starts in its running mode rather than from the metastable point.
.ic v(r0)=0 v(r4)={vlevel} v(r1)=0 v(r5)={vlevel}
* A level shifter's pull-up stack node floats when both of its devices are
* off (cold, high VREG), which stopped the operating point, so every node
* gets 1 Tohm to ground.
.options method=trap rshunt=1e12
.tran 1p {tstop} 0 {tmax}
.control
run
set wr_singlescale
set wr_vecnames
option numdgt=12
wrdata wave.txt v(r0) v(vc) v(vreg)
.endc
.end
