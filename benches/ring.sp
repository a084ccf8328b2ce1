Tetvane ring bench: regulator, ring, band bank and taps against VC
.include header.spice
.include cells.spice
.include stimulus.spice

* SUPPLY AND BIAS
* Vsupply feeds only the regulator and Vring senses the ring's share of it.
Vdd vdd 0 {vdd}
Vsupply vddreg 0 {vdd}
* IBIAS is 10 uA that cannot pull its pin above VDD, as from the SoC's bias
* generator. An ideal source drove the pin to volts while ngspice stepped the
* sources toward the operating point, which then failed with the level shifters.
Bbias vdd ibias I = 10u * tanh((v(vdd) - v(ibias)) / 50m)
Ven en 0 {vdd}
xbias ibias en vbn vbpcp vbncp vdd 0 bias

* CONTROLS
Vc vc 0 {level}
Vband0 band0 0 {bit0*vdd}
Vband1 band1 0 {bit1*vdd}
Vband2 band2 0 {bit2*vdd}

* OSCILLATOR
xregulator vc vreg en vbn vddreg 0 regulator
Vring vreg vring 0
xring vring r0 r1 r2 r3 r4 r5 r6 r7 band0 band1 band2 vdd 0 ring
xtaps r0 r1 r2 r3 r4 r5 r6 r7 t0 t1 t2 t3 t4 t5 t6 t7 vdd 0 taps

* TAP LOADS
xload0 t0 vdd 0 tapload
xload1 t1 vdd 0 tapload
xload2 t2 vdd 0 tapload
xload3 t3 vdd 0 tapload
xload4 t4 vdd 0 tapload
xload5 t5 vdd 0 tapload
xload6 t6 vdd 0 tapload
xload7 t7 vdd 0 tapload

* WIRES BETWEEN BLOCKS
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

* Start the ring in its running mode rather than waiting for it to leave the
* metastable point. Setting all eight nodes started VREG further from its
* level, which the runs do not reach within their settling time.
.ic v(r0)=0 v(r4)={level} v(r1)=0 v(r5)={level}

* A level shifter's pull-up stack node floats when both of its devices are
* off (cold, high VREG), which stopped the operating point, so every node
* gets 1 Tohm to ground.
.options rshunt=1e12
.tran 1p {tstop} 0 {tmax}
.control
run
set wr_singlescale
set wr_vecnames
option numdgt=12
wrdata wave.txt v(r0) v(vc) v(vreg) i(vdd) i(vsupply) i(vring)
.endc
.end
