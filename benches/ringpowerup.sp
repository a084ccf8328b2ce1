Tetvane ring start-up bench: supply, IBIAS and enable ramp up from power-down
.include header.spice
.include cells.spice
.include stimulus.spice
.param ad=7.3e-16 pd=5.4e-8

* SUPPLY AND BIAS
* VDD, IBIAS, VC and the band pins come up together in 1 ns. Vsupply feeds
* only the regulator and Vring senses the ring's share of it. A run that
* continues from the powered-down state (powered=1) starts with them up.
Vdd vdd 0 pwl(0 {powered*vdd} 1n {vdd})
Vsupply vddreg 0 pwl(0 {powered*vdd} 1n {vdd})
Vc vc 0 pwl(0 {powered*level} 1n {level})
Vband0 band0 0 pwl(0 {powered*bit0*vdd} 1n {bit0*vdd})
Vband1 band1 0 pwl(0 {powered*bit1*vdd} 1n {bit1*vdd})
Vband2 band2 0 pwl(0 {powered*bit2*vdd} 1n {bit2*vdd})

* IBIAS SOURCE
* IBIAS comes from a PMOS mirror, as from the SoC's bias generator, because the
* bias block blocks it in power-down and an ideal source would then have no
* path.
Ireference reference 0 pwl(0 {powered*10u} 1n 10u)
Nsourcediode reference reference vdd vdd pmos_lvt l=40n nfin=4 asej={4*ad} adej={4*ad} psej={4*pd} pdej={4*pd} $ 4 fins: mirror reference
Nsource ibias reference vdd vdd pmos_lvt l=40n nfin=4 asej={4*ad} adej={4*ad} psej={4*pd} pdej={4*pd} $ 4 fins: 10 uA out, rises to VDD when blocked

* ENABLE
* The sequencer raises the bias and regulator enable at tenable, through the
* source resistance of a logic output. A run that goes on from a state after
* the enable has it high throughout (enabled=1).
Venable enable_source 0 pwl(0 {enabled*vdd} {tenable} {enabled*vdd} {tenable+20p} {vdd})
Renable enable_source en 2k
xbias ibias en vbn vbpcp vbncp vdd 0 bias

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
Cw_reference reference 0 {1f*cscale*wscale}
Cw_ibias ibias 0 {1f*cscale*wscale}
Cw_en en 0 {1f*cscale*wscale}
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

* The bench runs this deck through ngspice's pipe mode (ngspice -p) and keeps
* the state at each pause, from which a run that stops on a time step goes on.
.include state.spice
.tran 1p {tstop} 0 {tmax}
.end
