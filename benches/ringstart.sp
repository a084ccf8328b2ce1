Tetvane ring start-up bench: the regulator enabled by the start sequence, VC from the preset
.include header.spice
.include cells.spice
.include stimulus.spice
.param ad=7.3e-16 pd=5.4e-8

* SUPPLY AND BIAS
* The supply and IBIAS are up before the start write. Vsupply feeds only the
* regulator and Vring senses the ring's share of it.
Vdd vdd 0 {vdd}
Vsupply vddreg 0 {vdd}

* IBIAS SOURCE
* IBIAS comes from a PMOS mirror, as from the SoC's bias generator.
Ireference reference 0 10u
Nsourcediode reference reference vdd vdd pmos_lvt l=40n nfin=4 asej={4*ad} adej={4*ad} psej={4*pd} pdej={4*pd} $ 4 fins: mirror reference
Nsource ibias reference vdd vdd pmos_lvt l=40n nfin=4 asej={4*ad} adej={4*ad} psej={4*pd} pdej={4*pd} $ 4 fins: 10 uA out, rises to VDD when blocked

* SEQUENCER OUTPUTS
* The sequencer raises powered (en) and pre together, and regen 33 reference
* cycles later, when the preset has charged C1 for over four time constants at
* every corner. The run starts there, from the operating point with the bias
* and preset on, and regen rises at tenable through the source resistance of a
* logic gate. The band, the pump code (14, the reset code) and the pump hold
* are already set, and the detector rests with up and dn low.
* The static pins are driven directly, as in the ring bench's power-up deck.
Vregen regen_source 0 pwl(0 0 {tenable} 0 {tenable+20p} {vdd})
Rregen regen_source regen 2k
Ven en 0 {vdd}
Vpre pre 0 {vdd}
Vhold hold 0 {vdd}
Vband0 band0 0 {bit0*vdd}
Vband1 band1 0 {bit1*vdd}
Vband2 band2 0 {bit2*vdd}
Vicp0 icp0 0 0
Vicp1 icp1 0 {vdd}
Vicp2 icp2 0 {vdd}
Vicp3 icp3 0 {vdd}
Vicp4 icp4 0 0
Vup up 0 0
Vupb upb 0 {vdd}
Vdn dn 0 0
Vdnb dnb 0 {vdd}

* BIAS, PUMP, FILTER AND PRESET
xbias ibias en vbn vbpcp vbncp vdd 0 bias
xpump up upb dn dnb hold icp0 icp1 icp2 icp3 icp4 vc vbn vbpcp vbncp vdd 0 pump
xfilter vc vc1 0 filter
xpreset pre vc vc1 vbn vdd 0 preset

* OSCILLATOR
xregulator vc vreg regen vbn vddreg 0 regulator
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
Cw_regen regen 0 {1f*cscale*wscale}
Cw_vbn vbn 0 {1f*cscale*wscale}
Cw_vbpcp vbpcp 0 {1f*cscale*wscale}
Cw_vbncp vbncp 0 {1f*cscale*wscale}
Cw_vc vc 0 {1f*cscale*wscale}
Cw_vc1 vc1 0 {1f*cscale*wscale}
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

* With the bias, preset and pump servo all on, the operating point of seed 5
* at ff_cold found no solution until every node had a path to ground.
.options rshunt=1e12

* The bench runs this deck through ngspice's pipe mode (ngspice -p), pausing to
* look at the waveforms, and ends the run once the start-up figures are final.
.tran 1p {tstop} 0 {tmax}
.end
