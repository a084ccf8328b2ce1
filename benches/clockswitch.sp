Tetvane clock-switch bench: both switches, buffers and phase gates on transistors, the logic in Icarus through d_cosim
.include header.spice
.include cells.spice
.include stimulus.spice
.param ad=7.3e-16 pd=5.4e-8

* SUPPLY
Vdd vdd 0 {vdd}

* TAP DRIVERS
* A NAND with the level shifter's output strength stands in for each tap, so
* the ring stops high when run falls and restarts in phase when it rises. The
* NAND inputs are smooth sources, because the breakpoints of eight pulse
* sources nearly doubled the time points.
.subckt tapdriver a run y vdd vss
Nnt y a mid vss nmos_lvt l=20n nfin=8 asej={8*ad} adej={8*ad} psej={8*pd} pdej={8*pd} $ stacked pair, 4 fins equivalent
Nnb mid run vss vss nmos_lvt l=20n nfin=8 asej={8*ad} adej={8*ad} psej={8*pd} pdej={8*pd} $ stacked pair, 4 fins equivalent
Npa y a vdd vdd pmos_lvt l=20n nfin=8 asej={8*ad} adej={8*ad} psej={8*pd} pdej={8*pd} $ level shifter pull-up
Npr y run vdd vdd pmos_lvt l=20n nfin=8 asej={8*ad} adej={8*ad} psej={8*pd} pdej={8*pd} $ level shifter pull-up
.ends tapdriver

* about 12 ps from 10 to 90%
Bphase0 source0 0 V = {vdd} * 0.5 * (1 - tanh(7.3 * sin(2 * pi * (time - {tapfirst}) / {tapperiod})))
Bphase1 source1 0 V = {vdd} * 0.5 * (1 - tanh(7.3 * sin(2 * pi * (time - {tapfirst} - {tapperiod} / 8) / {tapperiod})))
Bphase2 source2 0 V = {vdd} * 0.5 * (1 - tanh(7.3 * sin(2 * pi * (time - {tapfirst} - 2 * {tapperiod} / 8) / {tapperiod})))
Bphase3 source3 0 V = {vdd} * 0.5 * (1 - tanh(7.3 * sin(2 * pi * (time - {tapfirst} - 3 * {tapperiod} / 8) / {tapperiod})))
Bphase4 source4 0 V = {vdd} * 0.5 * (1 - tanh(7.3 * sin(2 * pi * (time - {tapfirst} - 4 * {tapperiod} / 8) / {tapperiod})))
Bphase5 source5 0 V = {vdd} * 0.5 * (1 - tanh(7.3 * sin(2 * pi * (time - {tapfirst} - 5 * {tapperiod} / 8) / {tapperiod})))
Bphase6 source6 0 V = {vdd} * 0.5 * (1 - tanh(7.3 * sin(2 * pi * (time - {tapfirst} - 6 * {tapperiod} / 8) / {tapperiod})))
Bphase7 source7 0 V = {vdd} * 0.5 * (1 - tanh(7.3 * sin(2 * pi * (time - {tapfirst} - 7 * {tapperiod} / 8) / {tapperiod})))
Xdrive0 source0 run t0 vdd 0 tapdriver
Xdrive1 source1 run t1 vdd 0 tapdriver
Xdrive2 source2 run t2 vdd 0 tapdriver
Xdrive3 source3 run t3 vdd 0 tapdriver
Xdrive4 source4 run t4 vdd 0 tapdriver
Xdrive5 source5 run t5 vdd 0 tapdriver
Xdrive6 source6 run t6 vdd 0 tapdriver
Xdrive7 source7 run t7 vdd 0 tapdriver

* REFERENCE
* refsource is a PWL source with 20 ps edges, written by the script so that
* the reference can stop and return.
Rref refsource ref 50
xrefrx ref refo vdd 0 refrx
Nrefload_n refload refo 0 0 nmos_lvt l=20n nfin=4 asej={4*ad} adej={4*ad} psej={4*pd} pdej={4*pd} $ the detector's reference input, 7 fins of gate
Nrefload_p refload refo vdd vdd pmos_lvt l=20n nfin=3 asej={3*ad} adej={3*ad} psej={3*pd} pdej={3*pd} $ the detector's reference input, 7 fins of gate

* LOGIC
* Bridges into the logic switch at VDD/2, because between in_low and in_high
* an adc_bridge gives an unknown that Icarus takes as an edge.
.model to_logic adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p)
.model from_logic dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=20p t_fall=20p)
.model logic_gate d_and(rise_delay=1p fall_delay=1p)
.model pins d_source(input_file="pins.txt")
.model feedback d_source(input_file="feedback.txt")
* The logic's outputs move 50 ps after its clock, about the clock-to-output
* delay of the kit's DFFHQNx1 at tt.
.model logic d_cosim simulation="ivlng" sim_args=["clockswitch_logic"] delay=50p

Apins [rst_n dn reg_we reg_addr1 reg_addr0 reg_wdata7 reg_wdata6 reg_wdata5 reg_wdata4
+ reg_wdata3 reg_wdata2 reg_wdata1 reg_wdata0] pins
Abridge_ref [refo ack0tap ack0ref ack90tap ack90ref] [refo_logic ack0tap_logic ack0ref_logic ack90tap_logic
+ ack90ref_logic] to_logic

* The ring stand-in's own timing: the taps stop ringstop after regen falls
* and start ringstart after it rises. fb and NEAR follow the taps, as in lock.
.model ring_timing d_buffer(rise_delay={ringstart} fall_delay={ringstop})
Aring regen running ring_timing
Afeedback [fb_clock] feedback
Afb [fb_clock running] fb logic_gate
Arun [running] [run] from_logic

Alogic [rst_n refo_logic fb running dn ack0tap_logic ack0ref_logic ack90tap_logic ack90ref_logic
+ reg_we reg_addr1 reg_addr0 reg_wdata7 reg_wdata6 reg_wdata5 reg_wdata4 reg_wdata3 reg_wdata2 reg_wdata1 reg_wdata0]
+ [regen sel0tap sel0ref clr0tap clr0ref sel90tap sel90ref clr90tap clr90ref lock lor restart] logic

* Each select and clear reaches its switch through a logic driver's output
* resistance into the wire load.
Abridge_controls [sel0tap sel0ref clr0tap clr0ref sel90tap sel90ref clr90tap clr90ref]
+ [sel0tap_out sel0ref_out clr0tap_out clr0ref_out sel90tap_out sel90ref_out clr90tap_out clr90ref_out] from_logic
Rsel0tap sel0tap_out sel0tap_pin 2k
Rsel0ref sel0ref_out sel0ref_pin 2k
Rclr0tap clr0tap_out clr0tap_pin 2k
Rclr0ref clr0ref_out clr0ref_pin 2k
Rsel90tap sel90tap_out sel90tap_pin 2k
Rsel90ref sel90ref_out sel90ref_pin 2k
Rclr90tap clr90tap_out clr90tap_pin 2k
Rclr90ref clr90ref_out clr90ref_pin 2k

* OUTPUTS
xswitch0 t0 refo sel0tap_pin sel0ref_pin clr0tap_pin clr0ref_pin c0 ack0tap ack0ref entap vdd 0 clkswitch
xswitch90 t2 refo sel90tap_pin sel90ref_pin clr90tap_pin clr90ref_pin c90 ack90tap ack90ref entap90 vdd 0 clkswitch
xbuf0 c0 clk0 vdd 0 outbuf
xbuf90 c90 clk90 vdd 0 outbuf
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
Cpin0 ph0 0 1f
Cpin1 ph1 0 1f
Cpin2 ph2 0 1f
Cpin3 ph3 0 1f
Cpin4 ph4 0 1f
Cpin5 ph5 0 1f
Cpin6 ph6 0 1f
Cpin7 ph7 0 1f
* Each acknowledge ends at a synchroniser's D pin, 0.56 fF for the kit's
* DFFHQNx1 at tt.
Cack0tap ack0tap 0 0.56f
Cack0ref ack0ref 0 0.56f
Cack90tap ack90tap 0 0.56f
Cack90ref ack90ref 0 0.56f

* WIRE LOADS
Cw_t0 t0 0 {1f*cscale*wscale}
Cw_t1 t1 0 {1f*cscale*wscale}
Cw_t2 t2 0 {1f*cscale*wscale}
Cw_t3 t3 0 {1f*cscale*wscale}
Cw_t4 t4 0 {1f*cscale*wscale}
Cw_t5 t5 0 {1f*cscale*wscale}
Cw_t6 t6 0 {1f*cscale*wscale}
Cw_t7 t7 0 {1f*cscale*wscale}
Cw_ref ref 0 {1f*cscale*wscale}
Cw_refo refo 0 {1f*cscale*wscale}
Cw_sel0tap sel0tap_pin 0 {1f*cscale*wscale}
Cw_sel0ref sel0ref_pin 0 {1f*cscale*wscale}
Cw_clr0tap clr0tap_pin 0 {1f*cscale*wscale}
Cw_clr0ref clr0ref_pin 0 {1f*cscale*wscale}
Cw_sel90tap sel90tap_pin 0 {1f*cscale*wscale}
Cw_sel90ref sel90ref_pin 0 {1f*cscale*wscale}
Cw_clr90tap clr90tap_pin 0 {1f*cscale*wscale}
Cw_clr90ref clr90ref_pin 0 {1f*cscale*wscale}
Cw_ack0tap ack0tap 0 {1f*cscale*wscale}
Cw_ack0ref ack0ref 0 {1f*cscale*wscale}
Cw_ack90tap ack90tap 0 {1f*cscale*wscale}
Cw_ack90ref ack90ref 0 {1f*cscale*wscale}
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

* The run starts from zero (uic) with RST_N asserted, because the static
* latches' operating point does not always converge at ff_cold.
.options method=trap
.tran {tmax} {tstop} 0 {tmax} uic
.control
set noaskquit
run
set wr_singlescale
set wr_vecnames
option numdgt=12
wrdata wave.txt v(clk0) v(clk90) v(ph0) v(ph1) v(ph2) v(ph3) v(ph4) v(ph5) v(ph6) v(ph7)
eprint regen sel0tap sel0ref clr0tap clr0ref sel90tap sel90ref clr90tap clr90ref lock lor restart running > events.txt
.endc
.end
