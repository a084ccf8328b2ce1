* LEVEL SHIFTER
* The input pair sees only VREG (0.28 V at the bottom of the window) against a
* latch at VDD. Each pull-up runs through a device gated by its own side's ring
* node, which is nearly off while that node is high, so the input pair wins
* easily and the pull-ups can be strong. xa still rises a stage later than xb
* falls, and without the keepers below the tap stayed high for 54.7 to 59.7%
* of the period at the three corners.
* The output keepers hold outa and outb complementary, so both cross mid-swing
* together, and the crossings at a rising and a falling ring edge are mirror
* images, which puts each output's edges half a period apart.
.subckt levelshift ina inb outa outb vdd vss
.param ad=7.3e-16 pd=5.4e-8
Nina xa ina vss vss nmos_slvt l=20n nfin=24 asej={24*ad} adej={24*ad} psej={24*pd} pdej={24*pd} $ 24 fins: flips the latch from a 0.28 V swing at ff_cold
Ninb xb inb vss vss nmos_slvt l=20n nfin=24 asej={24*ad} adej={24*ad} psej={24*pd} pdej={24*pd} $ same as the other side

* gated pull-ups
Npina pa ina vdd vdd pmos_rvt l=20n nfin=4 asej={4*ad} adej={4*ad} psej={4*pd} pdej={4*pd} $ rvt: least current with VREG on its gate; 4 fins add 0.24% to the ring period
Npinb pb inb vdd vdd pmos_rvt l=20n nfin=4 asej={4*ad} adej={4*ad} psej={4*pd} pdej={4*pd} $ same as the other side
Nlatcha xa xb pa vdd pmos_lvt l=20n nfin=4 asej={4*ad} adej={4*ad} psej={4*pd} pdej={4*pd} $ 4 fins: the keepers set the crossing, so 10 mV of offset here moves the duty only 0.12 to 0.27%
Nlatchb xb xa pb vdd pmos_lvt l=20n nfin=4 asej={4*ad} adej={4*ad} psej={4*pd} pdej={4*pd} $ same as the other side

* output drivers
Nbufa_p outa xa vdd vdd pmos_lvt l=20n nfin=6 asej={6*ad} adej={6*ad} psej={6*pd} pdej={6*pd} $ as strong as the keepers, so neither side leads the crossing
Nbufa_n outa xa vss vss nmos_lvt l=20n nfin=4 asej={4*ad} adej={4*ad} psej={4*pd} pdej={4*pd} $ 4 of 6: with the phase gate's 3-fin pull-down, puts CLK and PH within 0.5% of 50% at the three corners
Nbufb_p outb xb vdd vdd pmos_lvt l=20n nfin=6 asej={6*ad} adej={6*ad} psej={6*pd} pdej={6*pd} $ same as the other side
Nbufb_n outb xb vss vss nmos_lvt l=20n nfin=4 asej={4*ad} adej={4*ad} psej={4*pd} pdej={4*pd} $ same as the other side

* output keepers
Nkeepa_p outa outb vdd vdd pmos_lvt l=20n nfin=6 asej={6*ad} adej={6*ad} psej={6*pd} pdej={6*pd} $ 6 fins: 4 left the tap 1.7 to 2.8% high at the three corners
Nkeepa_n outa outb vss vss nmos_lvt l=20n nfin=6 asej={6*ad} adej={6*ad} psej={6*pd} pdej={6*pd} $ as above
Nkeepb_p outb outa vdd vdd pmos_lvt l=20n nfin=6 asej={6*ad} adej={6*ad} psej={6*pd} pdej={6*pd} $ as above
Nkeepb_n outb outa vss vss nmos_lvt l=20n nfin=6 asej={6*ad} adej={6*ad} psej={6*pd} pdej={6*pd} $ as above
Cw_xa xa vss {0.15f*cscale*wscale}
Cw_xb xb vss {0.15f*cscale*wscale}
Cw_pa pa vss {0.15f*cscale*wscale}
Cw_pb pb vss {0.15f*cscale*wscale}
.ends levelshift

.subckt taps r0 r1 r2 r3 r4 r5 r6 r7 t0 t1 t2 t3 t4 t5 t6 t7 vdd vss
xshift0 r0 r4 t0 t4 vdd vss levelshift
xshift1 r1 r5 t1 t5 vdd vss levelshift
xshift2 r2 r6 t2 t6 vdd vss levelshift
xshift3 r3 r7 t3 t7 vdd vss levelshift
.ends taps
