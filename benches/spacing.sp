Tetvane spacing bench: ring, taps, clock switches and output buffers at one band and control voltage
.include header.spice
.include cells.spice
.include stimulus.spice

* SUPPLY AND BIAS
* The supply and IBIAS come up in 1 ns around tpower, and the logic levels with
* the supply. A run that continues from a state has tpower long past.
Bdd vdd 0 V = {vdd} * 0.5 * (1 + tanh((time - {tpower}) / 0.23n))
Bbias 0 ibias I = 10u * 0.5 * (1 + tanh((time - {tpower}) / 0.23n))
Ben en 0 V = v(vdd)
xbias ibias en vbn vbpcp vbncp vdd 0 bias

* CONTROLS
Vc vc 0 {vlevel}
Bband0 band0source 0 V = {band0} * v(vdd)
Rband0 band0source band0 1k
Bband1 band1source 0 V = {band1} * v(vdd)
Rband1 band1source band1 1k
Bband2 band2source 0 V = {band2} * v(vdd)
Rband2 band2source band2 1k

* Both switches pass their tap. The reference sides are held cleared, as the
* logic holds a side that is not selected.
Bselect selectsource 0 V = v(vdd)
Rsel0tap selectsource sel0tap 2k
Rsel90tap selectsource sel90tap 2k
Rclr0ref selectsource clr0ref 2k
Rclr90ref selectsource clr90ref 2k
Voff offsource 0 0
Rsel0ref offsource sel0ref 2k
Rsel90ref offsource sel90ref 2k
Rclr0tap offsource clr0tap 2k
Rclr90tap offsource clr90tap 2k

* REFERENCE
* 250 MHz with 20 ps edges from 50 ohm. A smooth function puts no breakpoint in
* the run, and tshift continues its phase from the state that a run starts in.
Bref refsource 0 V = {vdd} * 0.5 * (1 + tanh(70 * sin(1.570796327e9 * (time + {tshift}))))
Rref refsource ref 50
xrefrx ref refo vdd 0 refrx

* OSCILLATOR
xregulator vc vreg en vbn vdd 0 regulator
xring vreg r0 r1 r2 r3 r4 r5 r6 r7 band0 band1 band2 vdd 0 ring
xtaps r0 r1 r2 r3 r4 r5 r6 r7 t0 t1 t2 t3 t4 t5 t6 t7 vdd 0 taps

* PRESCALER AND TAP LOADS
xdiv2 t4 d2 vdd 0 div2
xload0 t0 vdd 0 tapload
xload1 t1 vdd 0 tapload
xload2 t2 vdd 0 tapload
xload3 t3 vdd 0 tapload
xload5 t5 vdd 0 tapload
xload6 t6 vdd 0 tapload
xload7 t7 vdd 0 tapload
xswitchload1 t1 vdd 0 switchload
xswitchload3 t3 vdd 0 switchload
xswitchload4 t4 vdd 0 switchload
xswitchload5 t5 vdd 0 switchload
xswitchload6 t6 vdd 0 switchload
xswitchload7 t7 vdd 0 switchload

* OUTPUTS
* Each switch and buffer is its own copy of its cell (clkswitch0 is clkswitch),
* which the script adds to the cell netlist, so that each instance can draw its
* own threshold offsets.
xswitch0 t0 refo sel0tap sel0ref clr0tap clr0ref c0 ack0tap ack0ref entap vdd 0 clkswitch0
xswitch90 t2 refo sel90tap sel90ref clr90tap clr90ref c90 ack90tap ack90ref entap90 vdd 0 clkswitch90
xbuf0 c0 clk0 vdd 0 outbuf0
xbuf90 c90 clk90 vdd 0 outbuf90
xgate0 t0 entap ph0 vdd 0 phasegate
xgate1 t1 entap ph1 vdd 0 phasegate
xgate2 t2 entap ph2 vdd 0 phasegate
xgate3 t3 entap ph3 vdd 0 phasegate
xgate4 t4 entap ph4 vdd 0 phasegate
xgate5 t5 entap ph5 vdd 0 phasegate
xgate6 t6 entap ph6 vdd 0 phasegate
xgate7 t7 entap ph7 vdd 0 phasegate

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
Cack0tap ack0tap 0 0.5f
Cack0ref ack0ref 0 0.5f
Cack90tap ack90tap 0 0.5f
Cack90ref ack90ref 0 0.5f

* counter clock pins on d2, detector reference pins on refo
Ncounterp vdd d2 vdd vdd pmos_lvt l=20n nfin=8 $ the counter's eight 1-fin pmos clock gates
Ncountern 0 d2 0 0 nmos_lvt l=20n nfin=10 $ the counter's nmos clock gates, 10 fins in all
Ndetectorp vdd refo vdd vdd pmos_lvt l=20n nfin=3 $ the detector's pmos gates on ref
Ndetectorn 0 refo 0 0 nmos_lvt l=20n nfin=4 $ the detector's nmos gate on ref

* WIRES BETWEEN BLOCKS
Cw_ibias ibias 0 {1f*cscale*wscale}
Cw_vbn vbn 0 {1f*cscale*wscale}
Cw_vbpcp vbpcp 0 {1f*cscale*wscale}
Cw_vbncp vbncp 0 {1f*cscale*wscale}
Cw_vc vc 0 {1f*cscale*wscale}
Cw_vreg vreg 0 {1f*cscale*wscale}
Cw_ref ref 0 {1f*cscale*wscale}
Cw_refo refo 0 {1f*cscale*wscale}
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
Cw_c0 c0 0 {1f*cscale*wscale}
Cw_c90 c90 0 {1f*cscale*wscale}
Cw_entap entap 0 {1f*cscale*wscale}
Cw_entap90 entap90 0 {1f*cscale*wscale}
Cw_clk0 clk0 0 {1f*cscale*wscale}
Cw_clk90 clk90 0 {1f*cscale*wscale}
Cw_ph0 ph0 0 {1f*cscale*wscale}
Cw_ph1 ph1 0 {1f*cscale*wscale}
Cw_ph2 ph2 0 {1f*cscale*wscale}
Cw_ph3 ph3 0 {1f*cscale*wscale}
Cw_ph4 ph4 0 {1f*cscale*wscale}
Cw_ph5 ph5 0 {1f*cscale*wscale}
Cw_ph6 ph6 0 {1f*cscale*wscale}
Cw_ph7 ph7 0 {1f*cscale*wscale}
Cw_en en 0 {1f*cscale*wscale}
Cw_band0 band0 0 {1f*cscale*wscale}
Cw_band1 band1 0 {1f*cscale*wscale}
Cw_band2 band2 0 {1f*cscale*wscale}
Cw_sel0tap sel0tap 0 {1f*cscale*wscale}
Cw_sel0ref sel0ref 0 {1f*cscale*wscale}
Cw_clr0tap clr0tap 0 {1f*cscale*wscale}
Cw_clr0ref clr0ref 0 {1f*cscale*wscale}
Cw_sel90tap sel90tap 0 {1f*cscale*wscale}
Cw_sel90ref sel90ref 0 {1f*cscale*wscale}
Cw_clr90tap clr90tap 0 {1f*cscale*wscale}
Cw_clr90ref clr90ref 0 {1f*cscale*wscale}
Cw_ack0tap ack0tap 0 {1f*cscale*wscale}
Cw_ack0ref ack0ref 0 {1f*cscale*wscale}
Cw_ack90tap ack90tap 0 {1f*cscale*wscale}
Cw_ack90ref ack90ref 0 {1f*cscale*wscale}

* INITIAL STATE
* Either a running state for the ring alone, from which the run powers up with
* no operating point (fromzero), or every node of an earlier run at its last
* time point, which ngspice holds for the operating point. At ff_cold ngspice
* finds no operating point of the whole deck without that.
.include state.spice

* KLU takes a fifth less CPU time than the default solver here, to the same waveforms.
.options method=trap klu
.csparam fromzero={fromzero} stop={tstop} step={tmax}
.control
if fromzero
  tran 1p $&stop 0 $&step uic
else
  tran 1p $&stop 0 $&step
end
set wr_singlescale
set wr_vecnames
option numdgt=12
wrdata wave.txt v(clk0) v(clk90) v(t0) v(t2) v(ph0) v(ph1) v(ph2) v(ph3) v(ph4) v(ph5) v(ph6) v(ph7) v(entap) v(entap90) v(vreg)
wrnodev state_end.spice
.endc
.end
