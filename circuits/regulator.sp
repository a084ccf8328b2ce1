.subckt regulator vc vreg en vbn vdd vss
.param ad=7.3e-16 pd=5.4e-8

* ENABLE
Nenp enb en vdd vdd pmos_lvt l=20n nfin=1 asej={1*ad} adej={1*ad} psej={1*pd} pdej={1*pd} $ 1 fin: static control only
Nenn enb en vss vss nmos_lvt l=20n nfin=1 asej={1*ad} adej={1*ad} psej={1*pd} pdej={1*pd} $ 1 fin: static control only

* TAIL
* The enable switch sits on the drain side, so the vbn device keeps its source
* at vss and does not kick the shared bias when en toggles.
Ntail tsw vbn vss vss nmos_lvt l=40n nfin=160 asej={160*ad} adej={160*ad} psej={160*pd} pdej={160*pd} $ 160 fins: 400 uA from vbn, set by the input noise at ss_hot
Nsw tail en tsw vss nmos_lvt l=20n nfin=160 asej={160*ad} adej={160*ad} psej={160*pd} pdej={160*pd} $ 160 fins: a few mV, so the tail keeps headroom at VC = 0.28 V

* INPUT PAIR
Ninf pf vreg tail vss nmos_slvt l=40n nfin=400 asej={400*ad} adej={400*ad} psej={400*pd} pdej={400*pd} $ 400 fins: weak inversion, so the common mode reaches 0.28 V and gm/I is highest
Ninc pc vc tail vss nmos_slvt l=40n nfin=400 asej={400*ad} adej={400*ad} psej={400*pd} pdej={400*pd} $ 400 fins: matches Ninf

* PMOS MIRRORS
* Every mirror device sits on a source resistor (50 mV across it at tt, 115 mV
* in the NMOS mirror). The degeneration cuts the mirrors' share of the offset
* and the input noise for less headroom than strong inversion, which left the
* input pair in triode from VC = 0.375 V up.
Nlf pf pf sf vdd pmos_slvt l=40n nfin=384 asej={384*ad} adej={384*ad} psej={384*pd} pdej={384*pd} $ 384 fins: weak inversion keeps Vsg low, so the pair has 0.1 V at VC = 0.45 V, ss_hot
Nlc pc pc sc vdd pmos_slvt l=40n nfin=384 asej={384*ad} adej={384*ad} psej={384*pd} pdej={384*pd} $ 384 fins: matches Nlf
Nup gate pf su vdd pmos_slvt l=40n nfin=768 asej={768*ad} adej={768*ad} psej={768*pd} pdej={768*pd} $ 768 fins: mirror ratio 2 halves the output branch's share of the noise
Nmc nm pc sm vdd pmos_slvt l=40n nfin=768 asej={768*ad} adej={768*ad} psej={768*pd} pdej={768*pd} $ 768 fins: matches Nup
Rlf vdd sf {250*rscale}
Rlc vdd sc {250*rscale}
Rup vdd su {125*rscale}
Rmc vdd sm {125*rscale}

* NMOS MIRROR
Nmd nm nm sd vss nmos_slvt l=40n nfin=128 asej={128*ad} adej={128*ad} psej={128*pd} pdej={128*pd} $ 128 fins slvt: keeps nm low, so Nmc stays saturated at VC = 0.45 V, ss_hot
Ndn gate nm sn vss nmos_slvt l=40n nfin=128 asej={128*ad} adej={128*ad} psej={128*pd} pdej={128*pd} $ 128 fins: matches Nmd
Rmd sd vss {290*rscale}
Rdn sn vss {290*rscale}

* PASS DEVICE
Npass vreg gate vdd vdd pmos_lvt l=20n nfin=1280 asej={1280*ad} adej={1280*ad} psej={1280*pd} pdej={1280*pd} $ 1280 fins lvt: stays out of deep triode at 215 mV and full ring current at ss_hot, and leaks a fifth of slvt when off

* COMPENSATION AND DECOUPLING
* The Miller capacitor makes the pass gate the dominant pole. Rz puts a zero
* near the unity-gain frequency, which recovers the phase that the degenerated
* mirror poles take at light load (VC = 0.28 V).
Ccomp gate cz {2p*cscale}
Rz cz vreg {150*rscale}
Cdec vreg vss {3p*cscale}

* POWER-DOWN
Noff gate en vdd vdd pmos_lvt l=20n nfin=32 asej={32*ad} adej={32*ad} psej={32*pd} pdej={32*pd} $ 32 fins: pulls the pass gate up against the 2 pF Ccomp in power-down
Npd vreg enb vss vss nmos_lvt l=20n nfin=256 asej={256*ad} adej={256*ad} psej={256*pd} pdej={256*pd} $ 256 fins: VREG under 10 mV 2.5 ns after a 1 ns supply ramp

* WIRING
Cw_enb enb vss {0.15f*cscale*wscale}
Cw_tail tail vss {0.15f*cscale*wscale}
Cw_tsw tsw vss {0.15f*cscale*wscale}
Cw_pf pf vss {0.15f*cscale*wscale}
Cw_pc pc vss {0.15f*cscale*wscale}
Cw_sf sf vss {0.15f*cscale*wscale}
Cw_sc sc vss {0.15f*cscale*wscale}
Cw_su su vss {0.15f*cscale*wscale}
Cw_sm sm vss {0.15f*cscale*wscale}
Cw_nm nm vss {0.15f*cscale*wscale}
Cw_sd sd vss {0.15f*cscale*wscale}
Cw_sn sn vss {0.15f*cscale*wscale}
Cw_gate gate vss {0.15f*cscale*wscale}
Cw_cz cz vss {0.15f*cscale*wscale}
.ends regulator
