* The leaf blocks are not included here: the bench reads them from the cell
* netlist that the sign-off run hands it, so that the netlist simulated is the
* one that is judged.
.subckt tetvane vdd vss ref ibias clk0 clk90 ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7
+ en regen pre hold icp0 icp1 icp2 icp3 icp4 band0 band1 band2 msel0 msel1 restart
+ sel0tap sel0ref clr0tap clr0ref sel90tap sel90ref clr90tap clr90ref
+ refo fb near dn ack0tap ack0ref ack90tap ack90ref

* REFERENCE AND DETECTOR
xrefrx ref refo vdd vss refrx
xpfd refo fb up upb dn dnb near vdd vss pfd

* PUMP, FILTER AND PRESET
xbias ibias en vbn vbpcp vbncp vdd vss bias
xpump up upb dn dnb hold icp0 icp1 icp2 icp3 icp4 vc vbn vbpcp vbncp vdd vss pump
xfilter vc vc1 vss filter
xpreset pre vc vc1 vbn vdd vss preset

* OSCILLATOR
xregulator vc vreg regen vbn vdd vss regulator
xring vreg r0 r1 r2 r3 r4 r5 r6 r7 band0 band1 band2 vdd vss ring
xtaps r0 r1 r2 r3 r4 r5 r6 r7 t0 t1 t2 t3 t4 t5 t6 t7 vdd vss taps

* FEEDBACK DIVIDER
* The 180 degree tap clocks the prescaler, and the 0 and 90 degree taps the
* clock switches. Every tap carries a copy of each clock load that it does not
* drive, so the eight phases stay evenly spaced.
xdiv2 t4 d2 vdd vss div2
xload0 t0 vdd vss tapload
xload1 t1 vdd vss tapload
xload2 t2 vdd vss tapload
xload3 t3 vdd vss tapload
xload5 t5 vdd vss tapload
xload6 t6 vdd vss tapload
xload7 t7 vdd vss tapload
xswitchload1 t1 vdd vss switchload
xswitchload3 t3 vdd vss switchload
xswitchload4 t4 vdd vss switchload
xswitchload5 t5 vdd vss switchload
xswitchload6 t6 vdd vss switchload
xswitchload7 t7 vdd vss switchload
xcounter d2 msel0 msel1 restart fb vdd vss counter

* OUTPUTS
xswitch0 t0 refo sel0tap sel0ref clr0tap clr0ref c0 ack0tap ack0ref entap vdd vss clkswitch
xswitch90 t2 refo sel90tap sel90ref clr90tap clr90ref c90 ack90tap ack90ref entap90 vdd vss clkswitch
xbuf0 c0 clk0 vdd vss outbuf
xbuf90 c90 clk90 vdd vss outbuf
xgate0 t0 entap ph0 vdd vss phasegate
xgate1 t1 entap ph1 vdd vss phasegate
xgate2 t2 entap ph2 vdd vss phasegate
xgate3 t3 entap ph3 vdd vss phasegate
xgate4 t4 entap ph4 vdd vss phasegate
xgate5 t5 entap ph5 vdd vss phasegate
xgate6 t6 entap ph6 vdd vss phasegate
xgate7 t7 entap ph7 vdd vss phasegate

* WIRE LOADS BETWEEN BLOCKS
Cw_ref ref vss {1f*cscale*wscale}
Cw_refo refo vss {1f*cscale*wscale}
Cw_fb fb vss {1f*cscale*wscale}
Cw_up up vss {1f*cscale*wscale}
Cw_upb upb vss {1f*cscale*wscale}
Cw_dn dn vss {1f*cscale*wscale}
Cw_dnb dnb vss {1f*cscale*wscale}
Cw_near near vss {1f*cscale*wscale}
Cw_vbn vbn vss {1f*cscale*wscale}
Cw_vbpcp vbpcp vss {1f*cscale*wscale}
Cw_vbncp vbncp vss {1f*cscale*wscale}
Cw_vc vc vss {1f*cscale*wscale}
Cw_vc1 vc1 vss {1f*cscale*wscale}
Cw_vreg vreg vss {1f*cscale*wscale}
Cw_r0 r0 vss {1f*cscale*wscale}
Cw_r1 r1 vss {1f*cscale*wscale}
Cw_r2 r2 vss {1f*cscale*wscale}
Cw_r3 r3 vss {1f*cscale*wscale}
Cw_r4 r4 vss {1f*cscale*wscale}
Cw_r5 r5 vss {1f*cscale*wscale}
Cw_r6 r6 vss {1f*cscale*wscale}
Cw_r7 r7 vss {1f*cscale*wscale}
Cw_t0 t0 vss {1f*cscale*wscale}
Cw_t1 t1 vss {1f*cscale*wscale}
Cw_t2 t2 vss {1f*cscale*wscale}
Cw_t3 t3 vss {1f*cscale*wscale}
Cw_t4 t4 vss {1f*cscale*wscale}
Cw_t5 t5 vss {1f*cscale*wscale}
Cw_t6 t6 vss {1f*cscale*wscale}
Cw_t7 t7 vss {1f*cscale*wscale}
Cw_d2 d2 vss {1f*cscale*wscale}
Cw_c0 c0 vss {1f*cscale*wscale}
Cw_c90 c90 vss {1f*cscale*wscale}
Cw_entap entap vss {1f*cscale*wscale}
Cw_entap90 entap90 vss {1f*cscale*wscale}
Cw_clk0 clk0 vss {1f*cscale*wscale}
Cw_clk90 clk90 vss {1f*cscale*wscale}
Cw_ph0 ph0 vss {1f*cscale*wscale}
Cw_ph1 ph1 vss {1f*cscale*wscale}
Cw_ph2 ph2 vss {1f*cscale*wscale}
Cw_ph3 ph3 vss {1f*cscale*wscale}
Cw_ph4 ph4 vss {1f*cscale*wscale}
Cw_ph5 ph5 vss {1f*cscale*wscale}
Cw_ph6 ph6 vss {1f*cscale*wscale}
Cw_ph7 ph7 vss {1f*cscale*wscale}
Cw_ibias ibias vss {1f*cscale*wscale}

* control and status nets to the logic
Cw_en en vss {1f*cscale*wscale}
Cw_regen regen vss {1f*cscale*wscale}
Cw_pre pre vss {1f*cscale*wscale}
Cw_hold hold vss {1f*cscale*wscale}
Cw_icp0 icp0 vss {1f*cscale*wscale}
Cw_icp1 icp1 vss {1f*cscale*wscale}
Cw_icp2 icp2 vss {1f*cscale*wscale}
Cw_icp3 icp3 vss {1f*cscale*wscale}
Cw_icp4 icp4 vss {1f*cscale*wscale}
Cw_band0 band0 vss {1f*cscale*wscale}
Cw_band1 band1 vss {1f*cscale*wscale}
Cw_band2 band2 vss {1f*cscale*wscale}
Cw_msel0 msel0 vss {1f*cscale*wscale}
Cw_msel1 msel1 vss {1f*cscale*wscale}
Cw_restart restart vss {1f*cscale*wscale}
Cw_sel0tap sel0tap vss {1f*cscale*wscale}
Cw_sel0ref sel0ref vss {1f*cscale*wscale}
Cw_clr0tap clr0tap vss {1f*cscale*wscale}
Cw_clr0ref clr0ref vss {1f*cscale*wscale}
Cw_sel90tap sel90tap vss {1f*cscale*wscale}
Cw_sel90ref sel90ref vss {1f*cscale*wscale}
Cw_clr90tap clr90tap vss {1f*cscale*wscale}
Cw_clr90ref clr90ref vss {1f*cscale*wscale}
Cw_ack0tap ack0tap vss {1f*cscale*wscale}
Cw_ack0ref ack0ref vss {1f*cscale*wscale}
Cw_ack90tap ack90tap vss {1f*cscale*wscale}
Cw_ack90ref ack90ref vss {1f*cscale*wscale}
.ends tetvane
