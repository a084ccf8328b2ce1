* RING STAGE
.subckt ringstage inp inn outp outn vreg vss
.param ad=7.3e-16 pd=5.4e-8
Ninvp_p outn inp vreg vreg pmos_slvt l=20n nfin=128 asej={128*ad} adej={128*ad} psej={128*pd} pdej={128*pd} $ 128 fins: 2 mA ring current at 0.4 V sets the noise floor
Ninvp_n outn inp vss vss nmos_slvt l=20n nfin=128 asej={128*ad} adej={128*ad} psej={128*pd} pdej={128*pd} $ matches the pull-up; slvt keeps gain at 0.28 V supply
Ninvn_p outp inn vreg vreg pmos_slvt l=20n nfin=128 asej={128*ad} adej={128*ad} psej={128*pd} pdej={128*pd} $ same as the other half
Ninvn_n outp inn vss vss nmos_slvt l=20n nfin=128 asej={128*ad} adej={128*ad} psej={128*pd} pdej={128*pd} $ same as the other half

* cross-coupled keepers
Nkeepp_p outn outp vreg vreg pmos_slvt l=20n nfin=40 asej={40*ad} adej={40*ad} psej={40*pd} pdej={40*pd} $ 0.31 of the inverter: holds the halves complementary for a few percent of speed
Nkeepp_n outn outp vss vss nmos_slvt l=20n nfin=40 asej={40*ad} adej={40*ad} psej={40*pd} pdej={40*pd} $ as above
Nkeepn_p outp outn vreg vreg pmos_slvt l=20n nfin=40 asej={40*ad} adej={40*ad} psej={40*pd} pdej={40*pd} $ as above
Nkeepn_n outp outn vss vss nmos_slvt l=20n nfin=40 asej={40*ad} adej={40*ad} psej={40*pd} pdej={40*pd} $ as above
.ends ringstage

* BAND BANK CELL
* A capacitor is switched in while its enable is high, so band 7 (all enables
* low) is the fastest band. Weights 29, 66 and 149 fF give adjacent band ratios
* of 1.09 to 1.26 and a span of 3.2 from band 0 to band 7.
* An off capacitor's bottom plate is held at VREG. Left floating, it would be
* pumped below ground by the swing and turn its own switch back on. The hold
* device is weak, so the plates take about 10 ns to settle after a band change.
* Of the 64 fF fixed capacitor, lift returns to VREG and the rest to ground.
* Trim is left out where another device already loads the node.
.subckt bankcell node en0 en1 en2 vreg vss lift=0 trim=0
.param ad=7.3e-16 pd=5.4e-8
Nhold0 bot0 en0 vreg vreg pmos_lvt l=40n nfin=1 asej={1*ad} adej={1*ad} psej={1*pd} pdej={1*pd} $ weakest device: only sets the DC level of the plate
Nhold1 bot1 en1 vreg vreg pmos_lvt l=40n nfin=1 asej={1*ad} adej={1*ad} psej={1*pd} pdej={1*pd} $ as above
Nhold2 bot2 en2 vreg vreg pmos_lvt l=40n nfin=1 asej={1*ad} adej={1*ad} psej={1*pd} pdej={1*pd} $ as above
Nsw0 bot0 en0 vss vss nmos_slvt l=20n nfin=15 asej={15*ad} adej={15*ad} psej={15*pd} pdej={15*pd} $ 1 fin per 2 fF: switch RC under a tenth of the period
Nsw1 bot1 en1 vss vss nmos_slvt l=20n nfin=33 asej={33*ad} adej={33*ad} psej={33*pd} pdej={33*pd} $ 1 fin per 2 fF
Nsw2 bot2 en2 vss vss nmos_slvt l=20n nfin=75 asej={75*ad} adej={75*ad} psej={75*pd} pdej={75*pd} $ 1 fin per 2 fF
Cbank0 node bot0 {29f*cscale}
Cbank1 node bot1 {66f*cscale}
Cbank2 node bot2 {149f*cscale}
Cfixed node vss {(64f - lift - trim)*cscale}
Clift node vreg {lift*cscale}
Cw_bot0 bot0 vss {0.15f*cscale*wscale}
Cw_bot1 bot1 vss {0.15f*cscale*wscale}
Cw_bot2 bot2 vss {0.15f*cscale*wscale}
.ends bankcell

* KICK CELL
* Rkick and Ckick hold the kick node behind VREG while the regulator comes up,
* so the two pull-ups drive r4 and r5 high, the running state that the ring
* bench sets by .ic, and let go as the node catches up (5 ns). Once VREG has
* settled their gates sit at VREG and only their drains load r4 and r5.
* The node discharges into VREG at power-down with the same time constant, so a
* restart within about 25 ns of it gets a weaker kick.
.subckt ringkick vreg r4 r5 vss
.param ad=7.3e-16 pd=5.4e-8
Nkick4 r4 kick vreg vreg pmos_slvt l=20n nfin=48 asej={48*ad} adej={48*ad} psej={48*pd} pdej={48*pd} $ 48 fins: no latch in 80 seeds at ff, 105 C, 0.665 V, where 32 fins left one
Nkick5 r5 kick vreg vreg pmos_slvt l=20n nfin=48 asej={48*ad} adej={48*ad} psej={48*pd} pdej={48*pd} $ as above
Rkick vreg kick {100k*rscale}
Ckick kick vss {50f*cscale} $ 5 ns with Rkick: with a 2 ns lag, 32 fins let two of 80 seeds latch there, and one at 5 ns
.ends ringkick

.subckt ring vreg r0 r1 r2 r3 r4 r5 r6 r7 band0 band1 band2 vdd vss
.param ad=7.3e-16 pd=5.4e-8

* BAND DECODE
Nbandp0 en0 band0 vdd vdd pmos_lvt l=20n nfin=8 asej={8*ad} adej={8*ad} psej={8*pd} pdej={8*pd} $ static: only needs to settle within the 4-cycle band wait
Nbandn0 en0 band0 vss vss nmos_lvt l=20n nfin=8 asej={8*ad} adej={8*ad} psej={8*pd} pdej={8*pd} $ as above
Nbandp1 en1 band1 vdd vdd pmos_lvt l=20n nfin=8 asej={8*ad} adej={8*ad} psej={8*pd} pdej={8*pd} $ as above
Nbandn1 en1 band1 vss vss nmos_lvt l=20n nfin=8 asej={8*ad} adej={8*ad} psej={8*pd} pdej={8*pd} $ as above
Nbandp2 en2 band2 vdd vdd pmos_lvt l=20n nfin=8 asej={8*ad} adej={8*ad} psej={8*pd} pdej={8*pd} $ as above
Nbandn2 en2 band2 vss vss nmos_lvt l=20n nfin=8 asej={8*ad} adej={8*ad} psej={8*pd} pdej={8*pd} $ as above
Cw_en0 en0 vss {0.15f*cscale*wscale}
Cw_en1 en1 vss {0.15f*cscale*wscale}
Cw_en2 en2 vss {0.15f*cscale*wscale}

* STAGES
* Node rK lags r0 by K times 45 degrees. Each stage inverts both halves, and
* the keepers hold the halves apart, so the loop of four stages oscillates.
xstage1 r3 r7 r4 r0 vreg vss ringstage
xstage2 r4 r0 r5 r1 vreg vss ringstage
xstage3 r5 r1 r6 r2 vreg vss ringstage
xstage4 r6 r2 r7 r3 vreg vss ringstage

* BANKS
* Part of the fixed capacitance returns to VREG, so the rising VREG lifts one
* side of every stage. With every return at ground, one mismatch seed out of 21
* latched in the common-mode state (both outputs of every stage at the same
* level) at ff, 105 C, 0.665 V.
* A capacitor to VREG draws its charge from VREG as its node falls, where one to
* ground draws it as the node rises. The lifted side alternates and pairs 0 and
* 3 lift 0.414 of the others, so these charges cancel at the ring frequency and
* the lift is orthogonal to both latched states. Lifting r4 to r7 alone left
* 12 mV of VREG ripple at the ring frequency and 4 ps of error in the 0 to 90
* degree spacing. Note that the sum that cancels the ripple is also the lift's
* share of the running mode, so the balanced lift does not start the ring by
* itself, and the kick below does.
* r4 and r5 give up 1.6 fF, the drain capacitance of a kick device at tt, and
* r4 takes it from its lift because that drain also returns to VREG.
xbank0 r0 en0 en1 en2 vreg vss bankcell lift=0
xbank1 r1 en0 en1 en2 vreg vss bankcell lift=64f
xbank2 r2 en0 en1 en2 vreg vss bankcell lift=0
xbank3 r3 en0 en1 en2 vreg vss bankcell lift=26.5f
xbank4 r4 en0 en1 en2 vreg vss bankcell lift=24.9f trim=1.6f
xbank5 r5 en0 en1 en2 vreg vss bankcell lift=0 trim=1.6f
xbank6 r6 en0 en1 en2 vreg vss bankcell lift=64f
xbank7 r7 en0 en1 en2 vreg vss bankcell lift=0

* START-UP KICK
xkick vreg r4 r5 vss ringkick
.ends ring
