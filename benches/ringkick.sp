Tetvane ring kick bench: the ring at a held VREG, kicked at r0 by small charges, beside an unkicked copy
.include header.spice
.include cells.spice
.include stimulus.spice

* SUPPLIES
* Each copy has its own ideal VREG, so nothing of a kick reaches the reference
* copy, and both run on the same time points.
Vdd vdd 0 {vdd}
Vreg vreg 0 {vreg}
Vregref vregref 0 {vregref}
Vband0 band0 0 {band0 * vdd}
Vband1 band1 0 {band1 * vdd}
Vband2 band2 0 {band2 * vdd}

* KICKED RING
* Ikick, a train of short current pulses into r0, comes with the stimulus.
xring vreg r0 r1 r2 r3 r4 r5 r6 r7 band0 band1 band2 vdd 0 ring
xtaps r0 r1 r2 r3 r4 r5 r6 r7 t0 t1 t2 t3 t4 t5 t6 t7 vdd 0 taps
xload0 t0 vdd 0 tapload
xload1 t1 vdd 0 tapload
xload2 t2 vdd 0 tapload
xload3 t3 vdd 0 tapload
xload4 t4 vdd 0 tapload
xload5 t5 vdd 0 tapload
xload6 t6 vdd 0 tapload
xload7 t7 vdd 0 tapload

* REFERENCE RING
xringref vregref ref0 ref1 ref2 ref3 ref4 ref5 ref6 ref7 band0 band1 band2 vdd 0 ring
xtapsref ref0 ref1 ref2 ref3 ref4 ref5 ref6 ref7 tref0 tref1 tref2 tref3 tref4 tref5 tref6 tref7 vdd 0 taps
xloadref0 tref0 vdd 0 tapload
xloadref1 tref1 vdd 0 tapload
xloadref2 tref2 vdd 0 tapload
xloadref3 tref3 vdd 0 tapload
xloadref4 tref4 vdd 0 tapload
xloadref5 tref5 vdd 0 tapload
xloadref6 tref6 vdd 0 tapload
xloadref7 tref7 vdd 0 tapload

* WIRES BETWEEN BLOCKS
Cw_vreg vreg 0 {1f*cscale*wscale}
Cw_vregref vregref 0 {1f*cscale*wscale}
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
Cw_ref0 ref0 0 {1f*cscale*wscale}
Cw_ref1 ref1 0 {1f*cscale*wscale}
Cw_ref2 ref2 0 {1f*cscale*wscale}
Cw_ref3 ref3 0 {1f*cscale*wscale}
Cw_ref4 ref4 0 {1f*cscale*wscale}
Cw_ref5 ref5 0 {1f*cscale*wscale}
Cw_ref6 ref6 0 {1f*cscale*wscale}
Cw_ref7 ref7 0 {1f*cscale*wscale}
Cw_tref0 tref0 0 {1f*cscale*wscale}
Cw_tref1 tref1 0 {1f*cscale*wscale}
Cw_tref2 tref2 0 {1f*cscale*wscale}
Cw_tref3 tref3 0 {1f*cscale*wscale}
Cw_tref4 tref4 0 {1f*cscale*wscale}
Cw_tref5 tref5 0 {1f*cscale*wscale}
Cw_tref6 tref6 0 {1f*cscale*wscale}
Cw_tref7 tref7 0 {1f*cscale*wscale}

* Both copies start in the running mode from the same state.
.ic v(r0)=0 v(r4)={vreg} v(r1)=0 v(r5)={vreg} v(ref0)=0 v(ref4)={vregref} v(ref1)=0 v(ref5)={vregref}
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
wrdata wave.txt v(r0) v(r1) v(r2) v(r3) v(r4) v(r5) v(r6) v(r7) v(ref0) v(ref1) v(ref2) v(ref3) v(ref4) v(ref5) v(ref6) v(ref7) i(vreg) i(vregref)
.endc
.end
