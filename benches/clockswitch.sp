Tetvane clock-switch bench: bias, regulator, ring, taps, both switches, buffers and phase gates on transistors, the logic in Icarus through d_cosim
.include header.spice
.include cells.spice
.include stimulus.spice
.include state.spice
.param ad=7.3e-16 pd=5.4e-8

* SUPPLY
Vdd vdd 0 {vdd}

* IBIAS SOURCE
* IBIAS comes from a PMOS mirror, as from the SoC's bias generator, because the
* bias block blocks it in power-down and an ideal source would then have no
* path.
Ireference reference 0 10u
Nsourcediode reference reference vdd vdd pmos_lvt l=40n nfin=4 asej={4*ad} adej={4*ad} psej={4*pd} pdej={4*pd} $ 4 fins: mirror reference
Nsource ibias reference vdd vdd pmos_lvt l=40n nfin=4 asej={4*ad} adej={4*ad} psej={4*pd} pdej={4*pd} $ 4 fins: 10 uA out, rises to VDD when blocked

* CONTROLS
* VC sits at the corner's lock voltage for 4.0 GHz and the band pins at the
* band that the script's search found. The logic's regulator enable drives the
* bias and the regulator.
Vc vc 0 {vlevel}
Bband0 band0source 0 V = {band0} * v(vdd)
Rband0 band0source band0 1k
Bband1 band1source 0 V = {band1} * v(vdd)
Rband1 band1source band1 1k
Bband2 band2source 0 V = {band2} * v(vdd)
Rband2 band2source band2 1k
xbias ibias regen_pin vbn vbpcp vbncp vdd 0 bias

* OSCILLATOR
xregulator vc vreg regen_pin vbn vdd 0 regulator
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
Ncounterp vdd d2 vdd vdd pmos_lvt l=20n nfin=8 $ the counter's eight 1-fin pmos clock gates
Ncountern 0 d2 0 0 nmos_lvt l=20n nfin=10 $ the counter's nmos clock gates, 10 fins in all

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

* RING ACTIVITY
* NEAR and fb follow the prescaler's output. running is sampled 1 ns after
* each reference fall, in the middle of fb's low half, so the gate never cuts
* an fb pulse: it is set after two div2 rises in the 2 ns before the sample,
* and drops at the first sample without them.
.model edge_flop d_dff(clk_delay=1p set_delay=1p reset_delay=1p rise_delay=1p fall_delay=1p ic=0)
.model inverter d_inverter(rise_delay=1p fall_delay=1p)
.model sample_delay d_buffer(rise_delay=1n fall_delay=1n)
.model clear_delay d_buffer(rise_delay=10p fall_delay=10p)
.model pullup d_pullup(load=1f)
Abridge_prescaler [d2] [d2_logic] to_logic
Ahigh high pullup
Areference_fall refo_logic reference_fall inverter
Asample reference_fall sample sample_delay
Aclear sample clear clear_delay
Aseen_first high d2_logic NULL clear seen_first NULL edge_flop
Aseen_second seen_first d2_logic NULL clear seen_second NULL edge_flop
Arunning seen_second sample NULL NULL running NULL edge_flop

* The counter is held while restart is high and gives its first fb rise one
* reference period after the release, so fb is also gated by the release as
* seen at the next sample.
Arestart_n restart restart_n inverter
Acounting restart_n sample NULL NULL counting NULL edge_flop
Afeedback [fb_clock] feedback
Afb [fb_clock running counting] fb logic_gate

Alogic [rst_n refo_logic fb running dn ack0tap_logic ack0ref_logic ack90tap_logic ack90ref_logic
+ reg_we reg_addr1 reg_addr0 reg_wdata7 reg_wdata6 reg_wdata5 reg_wdata4 reg_wdata3 reg_wdata2 reg_wdata1 reg_wdata0]
+ [regen sel0tap sel0ref clr0tap clr0ref sel90tap sel90ref clr90tap clr90ref lock lor restart] logic

Abridge_regen [regen] [regen_out] from_logic
Rregen regen_out regen_pin 2k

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
Cw_ibias ibias 0 {1f*cscale*wscale}
Cw_vbn vbn 0 {1f*cscale*wscale}
Cw_vbpcp vbpcp 0 {1f*cscale*wscale}
Cw_vbncp vbncp 0 {1f*cscale*wscale}
Cw_vc vc 0 {1f*cscale*wscale}
Cw_vreg vreg 0 {1f*cscale*wscale}
Cw_regen_pin regen_pin 0 {1f*cscale*wscale}
Cw_band0 band0 0 {1f*cscale*wscale}
Cw_band1 band1 0 {1f*cscale*wscale}
Cw_band2 band2 0 {1f*cscale*wscale}
Cw_r0 r0 0 {1f*cscale*wscale}
Cw_r1 r1 0 {1f*cscale*wscale}
Cw_r2 r2 0 {1f*cscale*wscale}
Cw_r3 r3 0 {1f*cscale*wscale}
Cw_r4 r4 0 {1f*cscale*wscale}
Cw_r5 r5 0 {1f*cscale*wscale}
Cw_r6 r6 0 {1f*cscale*wscale}
Cw_r7 r7 0 {1f*cscale*wscale}
Cw_d2 d2 0 {1f*cscale*wscale}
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
* latches' operating point does not always converge at ff_cold. Only the bias,
* regulator, ring, taps and tap loads start from state.spice, the last state of
* the script's search run at this VC, so the ring is running at time zero.
.options method=trap
.tran {tmax} {tstop} 0 {tmax} uic
.control
set noaskquit
run
set wr_singlescale
set wr_vecnames
option numdgt=12
wrdata wave.txt v(clk0) v(clk90) v(t0) v(vreg) v(ph0) v(ph1) v(ph2) v(ph3) v(ph4) v(ph5) v(ph6) v(ph7)
eprint regen sel0tap sel0ref clr0tap clr0ref sel90tap sel90ref clr90tap clr90ref lock lor restart running > events.txt
.endc
.end
