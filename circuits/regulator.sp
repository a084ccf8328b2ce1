.subckt regulator vc vreg en vbn vdd vss
.param ad=7.3e-16 pd=5.4e-8

* ENABLE
Nenp enb en vdd vdd pmos_lvt l=20n nfin=1 asej={1*ad} adej={1*ad} psej={1*pd} pdej={1*pd} $ 1 fin: static control only
Nenn enb en vss vss nmos_lvt l=20n nfin=1 asej={1*ad} adej={1*ad} psej={1*pd} pdej={1*pd} $ 1 fin: static control only

* TAIL
* The enable switch sits on the drain side, so the vbn device keeps its source
* at vss and does not kick the shared bias when en toggles.
Ntail tsw vbn vss vss nmos_lvt l=40n nfin=48 asej={48*ad} adej={48*ad} psej={48*pd} pdej={48*pd} $ 48 fins: 120 uA from vbn, set by the input noise (about 6 nV/rtHz at tt)
Nsw tail en tsw vss nmos_lvt l=20n nfin=48 asej={48*ad} adej={48*ad} psej={48*pd} pdej={48*pd} $ 48 fins: a few mV, so the tail keeps headroom at VC = 0.28 V

* INPUT PAIR
Ninf pf vreg tail vss nmos_slvt l=40n nfin=96 asej={96*ad} adej={96*ad} psej={96*pd} pdej={96*pd} $ 96 fins: weak inversion, so the common mode reaches 0.28 V
Ninc pc vc tail vss nmos_slvt l=40n nfin=96 asej={96*ad} adej={96*ad} psej={96*pd} pdej={96*pd} $ 96 fins: matches Ninf

* PMOS LOADS AND MIRRORS
Nlf pf pf vdd vdd pmos_slvt l=40n nfin=96 asej={96*ad} adej={96*ad} psej={96*pd} pdej={96*pd} $ 96 fins: low Vsg leaves the pair 0.15 V at VC = 0.52 V, ss_hot
Nlc pc pc vdd vdd pmos_slvt l=40n nfin=96 asej={96*ad} adej={96*ad} psej={96*pd} pdej={96*pd} $ 96 fins: matches Nlf
Nup gate pf vdd vdd pmos_slvt l=40n nfin=96 asej={96*ad} adej={96*ad} psej={96*pd} pdej={96*pd} $ 96 fins: unity mirror, sources into the pass gate
Nmc nm pc vdd vdd pmos_slvt l=40n nfin=96 asej={96*ad} adej={96*ad} psej={96*pd} pdej={96*pd} $ 96 fins: unity mirror to the nmos diode

* NMOS MIRROR
Nmd nm nm vss vss nmos_lvt l=40n nfin=24 asej={24*ad} adej={24*ad} psej={24*pd} pdej={24*pd} $ 24 fins: 60 uA diode, long for output resistance
Ndn gate nm vss vss nmos_lvt l=40n nfin=24 asej={24*ad} adej={24*ad} psej={24*pd} pdej={24*pd} $ 24 fins: sinks from the pass gate, swings close to vss

* PASS DEVICE
Npass vreg gate vdd vdd pmos_lvt l=20n nfin=1280 asej={1280*ad} adej={1280*ad} psej={1280*pd} pdej={1280*pd} $ 1280 fins lvt: stays out of deep triode at 145 mV and 5 mA at ss_hot, and leaks a fifth of slvt when off

* COMPENSATION AND DECOUPLING
* The Miller capacitor across the pass device makes the gate the dominant pole
* and sets the unity-gain frequency near gm/Cc, nearly independent of the ring
* current.
Ccomp gate vreg {300f*cscale}
Cdec vreg vss {3p*cscale}

* POWER-DOWN
Noff gate en vdd vdd pmos_lvt l=20n nfin=8 asej={8*ad} adej={8*ad} psej={8*pd} pdej={8*pd} $ 8 fins: lifts the pass gate and Ccomp in a few ns when off
Npd vreg enb vss vss nmos_lvt l=20n nfin=16 asej={16*ad} adej={16*ad} psej={16*pd} pdej={16*pd} $ 16 fins: empties the decap and stops the ring within a few ns

* WIRING
Cw_enb enb vss {0.15f*cscale*wscale}
Cw_tail tail vss {0.15f*cscale*wscale}
Cw_tsw tsw vss {0.15f*cscale*wscale}
Cw_pf pf vss {0.15f*cscale*wscale}
Cw_pc pc vss {0.15f*cscale*wscale}
Cw_nm nm vss {0.15f*cscale*wscale}
Cw_gate gate vss {0.15f*cscale*wscale}
.ends regulator
