Tetvane reference-stop bench: the loop on transistors in lock, the watchdog in Icarus, then the reference stops
.include header.spice
.include cells.spice
.include stimulus.spice

* SUPPLY AND BIAS
* The run starts from zero (uic) with VDD and IBIAS ramping up in about 1 ns,
* because the dynamic nodes of the detector and dividers give no operating point.
Bdd vdd 0 V = {vdd} * 0.5 * (1 + tanh((time - 0.5n) / 0.23n))
Bbias 0 ibias I = 10u * 0.5 * (1 + tanh((time - 0.5n) / 0.23n))

* REFERENCE
* 250 MHz with 20 ps edges from a 50 ohm source, a smooth function so that no
* breakpoint lands near a time point. It stops at tend, a quarter period after
* its last rising edge (refheld = 1, held high) or three quarters (refheld = 0,
* held low), where the wave already sits at that level. Both levels gave the same
* VC at ss_hot, and the bench holds it high.
Bref refsource 0 V = time < {tfirst - 1n} ? 0 : (time > {tend} ? {refheld * vdd}
+ : {vdd} * 0.5 * (1 + tanh(70 * sin(1.570796327e9 * (time - {tfirst})))))
Rref refsource ref 50

* STATIC CONTROLS
* Levels of the logic, each through 1 kohm. The counter is held in restart
* until trestart.
Brestart restartsource 0 V = {vdd} * 0.5 * (1 - tanh((time - {trestart}) / 9.1p))
Rrestart restartsource restart 1k
Ven ensource 0 {vdd}
Ren ensource en 1k
Vregen regensource 0 {vdd}
Rregen regensource regen 1k
Vpre presource 0 0
Rpre presource pre 1k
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

* WATCHDOG
* refstop_logic (the watchdog with the pump's hold formed as in the logic) runs
* in Icarus. The bridges switch at VDD/2 with no band between their thresholds,
* because the band would give unknown levels and a flop clocked through it
* would see two edges. The logic's own delay is set to 100 ps, more than a kit
* flop and OR gate take at ss_hot, so DN pumps no shorter than on silicon.
Vrstn rstnsource 0 PWL(0 {vdd} 0.1n {vdd} 0.12n 0 0.3n 0 0.32n {vdd})
Vlock lock 0 {vdd}
Vholdrequest holdrequest 0 0
.model threshold adc_bridge in_low={vdd / 2} in_high={vdd / 2} rise_delay=1p fall_delay=1p
.model level dac_bridge out_low=0 out_high={vdd} out_undef={vdd / 2} t_rise=20p t_fall=20p
.model watchdog d_cosim simulation="ivlng" sim_args=["refstop_logic.vvp"] delay=100p
Alogicin [refo fb dn rstnsource restart lock holdrequest] [drefo dfb ddn drstn drestart dlock dholdrequest] threshold
Alogic [drefo dfb ddn drstn drestart dlock dholdrequest] [dhold dfrozen dlor dsettled] watchdog
Alogicout [dhold dfrozen dlor dsettled] [holdsource frozen lor settled] level
Rhold holdsource hold 1k
Rfrozen frozen 0 1meg
Rlor lor 0 1meg
Rsettled settled 0 1meg

* DESIGN
* The top level of circuits/tetvane.sp without the output switches, phase gates
* and buffers, which do not act on VC. The script checks this copy against it.
* Every pin those cells had on a tap or on refo keeps its gate load here (the
* load cells below), so the taps and refo are loaded as in the top level.
xdut vdd 0 ref ibias en regen pre hold icp0 icp1 icp2 icp3 icp4 band0 band1 band2 msel0 msel1 restart
+ refo fb near dn t0 t1 t2 t3 t4 t5 t6 t7 core

.subckt core vdd vss ref ibias en regen pre hold icp0 icp1 icp2 icp3 icp4 band0 band1 band2 msel0 msel1 restart
+ refo fb near dn t0 t1 t2 t3 t4 t5 t6 t7
* BEGIN COPY
xrefrx ref refo vdd vss refrx
xpfd refo fb up upb dn dnb near vdd vss pfd
xbias ibias en vbn vbpcp vbncp vdd vss bias
xpump up upb dn dnb hold icp0 icp1 icp2 icp3 icp4 vc vbn vbpcp vbncp vdd vss pump
xfilter vc vc1 vss filter
xpreset pre vc vc1 vbn vdd vss preset
xregulator vc vreg regen vbn vdd vss regulator
xring vreg r0 r1 r2 r3 r4 r5 r6 r7 band0 band1 band2 vdd vss ring
xtaps r0 r1 r2 r3 r4 r5 r6 r7 t0 t1 t2 t3 t4 t5 t6 t7 vdd vss taps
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
Cw_ibias ibias vss {1f*cscale*wscale}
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
* END COPY
.ends core

* LOADS OF THE LEFT-OUT CELLS
* The gates that a phase gate or clock switch puts on a tap or on refo, those of
* one kind merged into one device of their total fins. Drain, source and bulk
* sit on the rail the device turns on from, so each fin carries its full gate
* charge while on.
.subckt phasegatepin clk vdd vss
.param ad=7.3e-16 pd=5.4e-8
Nclkn vss clk vss vss nmos_slvt l=20n nfin=3 asej={3*ad} adej={3*ad} psej={3*pd} pdej={3*pd} $ Nclock_n and Ngate_n2
Nclkp vdd clk vdd vdd pmos_slvt l=20n nfin=4 asej={4*ad} adej={4*ad} psej={4*pd} pdej={4*pd} $ Nclock_p, Nlatch_pass_p and Ngate_p1
.ends phasegatepin

.subckt clkswitchpins tap ref vdd vss
.param ad=7.3e-16 pd=5.4e-8
Ntapnl vss tap vss vss nmos_lvt l=20n nfin=4 asej={4*ad} adej={4*ad} psej={4*pd} pdej={4*pd} $ Ntap1_master_clock, Ntap1_eval_reset and Ntap2_master_clock
Ntapns vss tap vss vss nmos_slvt l=20n nfin=5 asej={5*ad} adej={5*ad} psej={5*pd} pdej={5*pd} $ Ntap2_eval_reset and Ngate_tap_n1
Ntappl vdd tap vdd vdd pmos_lvt l=20n nfin=3 asej={3*ad} adej={3*ad} psej={3*pd} pdej={3*pd} $ Ntap1_eval_clock and Ntap1_slave_clock
Ntapps vdd tap vdd vdd pmos_slvt l=20n nfin=19 asej={19*ad} adej={19*ad} psej={19*pd} pdej={19*pd} $ Ntap2_eval_clock, Ntap2_out_clock and Ngate_tap_p1
Nrefnl vss ref vss vss nmos_lvt l=20n nfin=6 asej={6*ad} adej={6*ad} psej={6*pd} pdej={6*pd} $ the five reference-side nmos clock gates
Nrefpl vdd ref vdd vdd pmos_lvt l=20n nfin=6 asej={6*ad} adej={6*ad} psej={6*pd} pdej={6*pd} $ the four lvt reference-side pmos clock gates
Nrefpr vdd ref vdd vdd pmos_rvt l=20n nfin=1 asej={1*ad} adej={1*ad} psej={1*pd} pdej={1*pd} $ Nref2_out_clock
.ends clkswitchpins

xgatepin0 t0 vdd 0 phasegatepin
xgatepin1 t1 vdd 0 phasegatepin
xgatepin2 t2 vdd 0 phasegatepin
xgatepin3 t3 vdd 0 phasegatepin
xgatepin4 t4 vdd 0 phasegatepin
xgatepin5 t5 vdd 0 phasegatepin
xgatepin6 t6 vdd 0 phasegatepin
xgatepin7 t7 vdd 0 phasegatepin
xswitchpins0 t0 refo vdd 0 clkswitchpins
xswitchpins90 t2 refo vdd 0 clkswitchpins

* LOGIC PINS
Cnear near 0 0.5f
Cdn dn 0 0.5f
Cfb fb 0 0.5f
Crefo refo 0 0.5f

* LOCK STATE
* VC and C1 start at the lock voltage and the ring in a running state, with
* its start-up kick let go.
.ic v(xdut.vc)={vlock} v(xdut.vc1)={vlock} v(xdut.r0)=0 v(xdut.r4)={vlock} v(xdut.r1)=0 v(xdut.r5)={vlock}
+ v(xdut.xring.xkick.kick)={vlock}

.tran 1p {tstop} 0 {tmax} uic
.control
* ngspice runs with trtol cut from 7 to 1 here, because the deck holds XSPICE
* devices. Restored to 7 (set xtrtol=7), the run stopped at ff_cold on the
* first reference edge, and saved only 6% of the device loads at ss_hot.
* The run ends once LOR is set, which a slower ring after the freeze delays.
stop when v(lor) > 0.6
run
eprint dhold dfrozen dlor dsettled
set wr_singlescale
set wr_vecnames
option numdgt=12
wrdata wave.txt v(refo) v(fb) v(dn) v(xdut.vc) v(xdut.vc1) v(hold) v(frozen) v(lor) v(settled)
.endc
.end
