.subckt pfd ref fb up upb dn dnb near vdd vss
.param ad=7.3e-16 pd=5.4e-8

* REFERENCE FLIP-FLOP
* The reset is the series pair on xu, driven by both q nodes, so the loop from
* y back to y is three stages: q, x and y.
Nurp1 xus qu vdd vdd pmos_lvt l=20n nfin=2 asej={2*ad} adej={2*ad} psej={2*pd} pdej={2*pd} $ 2 fins: recharges xu in the clock low phase
Nurp2 xus qd vdd vdd pmos_lvt l=20n nfin=2 asej={2*ad} adej={2*ad} psej={2*pd} pdej={2*pd} $ parallel to Nurp1, so only a full reset blocks the recharge
Nucp xu ref xus vdd pmos_lvt l=20n nfin=2 asej={2*ad} adej={2*ad} psej={2*pd} pdej={2*pd} $ 2 fins: as the recharge pair
Nurn1 xu qd xum vss nmos_lvt l=20n nfin=4 asej={4*ad} adej={4*ad} psej={4*pd} pdej={4*pd} $ 4 fins: reset path, the other side's q nearest xu
Nurn2 xum qu vss vss nmos_lvt l=20n nfin=4 asej={4*ad} adej={4*ad} psej={4*pd} pdej={4*pd} $ 4 fins: reset path
Nuyp yu xu vdd vdd pmos_lvt l=20n nfin=4 asej={4*ad} adej={4*ad} psej={4*pd} pdej={4*pd} $ 4 fins: ends the up pulse, reset path
Nucn yu ref yus vss nmos_lvt l=20n nfin=4 asej={4*ad} adej={4*ad} psej={4*pd} pdej={4*pd} $ 4 fins: pulls yu low on the ref edge
Nuxn yus xu vss vss nmos_lvt l=20n nfin=4 asej={4*ad} adej={4*ad} psej={4*pd} pdej={4*pd} $ 4 fins: lower device of the same stack
Nuqn qu yu vss vss nmos_lvt l=20n nfin=6 asej={6*ad} adej={6*ad} psej={6*pd} pdej={6*pd} $ 6 fins: drives both reset stacks and the window logic
Nuqp qu yu vdd vdd pmos_lvt l=20n nfin=6 asej={6*ad} adej={6*ad} psej={6*pd} pdej={6*pd} $ 6 fins: as Nuqn

* FEEDBACK FLIP-FLOP
Ndrp1 xds qd vdd vdd pmos_lvt l=20n nfin=2 asej={2*ad} adej={2*ad} psej={2*pd} pdej={2*pd} $ mirror of the reference side
Ndrp2 xds qu vdd vdd pmos_lvt l=20n nfin=2 asej={2*ad} adej={2*ad} psej={2*pd} pdej={2*pd} $ mirror of the reference side
Ndcp xd fb xds vdd pmos_lvt l=20n nfin=2 asej={2*ad} adej={2*ad} psej={2*pd} pdej={2*pd} $ mirror of the reference side
Ndrn1 xd qu xdm vss nmos_lvt l=20n nfin=4 asej={4*ad} adej={4*ad} psej={4*pd} pdej={4*pd} $ mirror of the reference side
Ndrn2 xdm qd vss vss nmos_lvt l=20n nfin=4 asej={4*ad} adej={4*ad} psej={4*pd} pdej={4*pd} $ mirror of the reference side
Ndyp yd xd vdd vdd pmos_lvt l=20n nfin=4 asej={4*ad} adej={4*ad} psej={4*pd} pdej={4*pd} $ mirror of the reference side
Ndcn yd fb yds vss nmos_lvt l=20n nfin=4 asej={4*ad} adej={4*ad} psej={4*pd} pdej={4*pd} $ mirror of the reference side
Ndxn yds xd vss vss nmos_lvt l=20n nfin=4 asej={4*ad} adej={4*ad} psej={4*pd} pdej={4*pd} $ mirror of the reference side
Ndqn qd yd vss vss nmos_lvt l=20n nfin=6 asej={6*ad} adej={6*ad} psej={6*pd} pdej={6*pd} $ mirror of the reference side
Ndqp qd yd vdd vdd pmos_lvt l=20n nfin=6 asej={6*ad} adej={6*ad} psej={6*pd} pdej={6*pd} $ mirror of the reference side

* OUTPUT DRIVERS
* The reset loop is three stages (q, x, y), which keeps the overlap of up and
* dn within 20 ps at ss_hot. up and dn do not reach the rail in lock, so the
* switches that set the pump's timing are driven from upb and dnb, two stages
* from y and full swing.
Npun pu yu vss vss nmos_lvt l=20n nfin=4 asej={4*ad} adej={4*ad} psej={4*pd} pdej={4*pd} $ 4 fins: first stage of upb, kept off qu so the reset stays fast
Npup pu yu vdd vdd pmos_lvt l=20n nfin=4 asej={4*ad} adej={4*ad} psej={4*pd} pdej={4*pd} $ as Npun
Npdn pd yd vss vss nmos_lvt l=20n nfin=4 asej={4*ad} adej={4*ad} psej={4*pd} pdej={4*pd} $ as Npun
Npdp pd yd vdd vdd pmos_lvt l=20n nfin=4 asej={4*ad} adej={4*ad} psej={4*pd} pdej={4*pd} $ as Npun
Nupn up yu vss vss nmos_lvt l=20n nfin=3 asej={3*ad} adej={3*ad} psej={3*pd} pdej={3*pd} $ 3 fins: one stage from yu, into 12 switch fins and 1 fF
Nupp up yu vdd vdd pmos_lvt l=20n nfin=3 asej={3*ad} adej={3*ad} psej={3*pd} pdej={3*pd} $ as Nupn
Nubn upb pu vss vss nmos_lvt l=20n nfin=6 asej={6*ad} adej={6*ad} psej={6*pd} pdej={6*pd} $ 6 fins: full swing in lock into 12 switch fins and 1 fF
Nubp upb pu vdd vdd pmos_lvt l=20n nfin=6 asej={6*ad} adej={6*ad} psej={6*pd} pdej={6*pd} $ as Nubn
Ndnn dn yd vss vss nmos_lvt l=20n nfin=3 asej={3*ad} adej={3*ad} psej={3*pd} pdej={3*pd} $ 3 fins: same as the up driver
Ndnp dn yd vdd vdd pmos_lvt l=20n nfin=3 asej={3*ad} adej={3*ad} psej={3*pd} pdej={3*pd} $ 3 fins: same as the up driver
Ndbn dnb pd vss vss nmos_lvt l=20n nfin=6 asej={6*ad} adej={6*ad} psej={6*pd} pdej={6*pd} $ 6 fins: as the upb driver, into 24 switch fins
Ndbp dnb pd vdd vdd pmos_lvt l=20n nfin=6 asej={6*ad} adej={6*ad} psej={6*pd} pdej={6*pd} $ 6 fins: as the upb driver, into 24 switch fins

* EITHER PULSE
Nep1 eithers qu vdd vdd pmos_lvt l=20n nfin=2 asej={2*ad} adej={2*ad} psej={2*pd} pdej={2*pd} $ 2 fins: series pair restores eitherb after reset
Nep2 eitherb qd eithers vdd pmos_lvt l=20n nfin=2 asej={2*ad} adej={2*ad} psej={2*pd} pdej={2*pd} $ 2 fins: series pair restores eitherb after reset
Nen1 eitherb qu vss vss nmos_lvt l=20n nfin=1 asej={1*ad} adej={1*ad} psej={1*pd} pdej={1*pd} $ 1 fin: drives only the window flip-flop
Nen2 eitherb qd vss vss nmos_lvt l=20n nfin=1 asej={1*ad} adej={1*ad} psej={1*pd} pdej={1*pd} $ 1 fin: drives only the window flip-flop

* SAMPLE CLOCK
* In lock the up or dn pulse is only as wide as the reset, which a 100 ps
* chain would swallow. The first stage is therefore set by either pulse and
* cleared only when both clocks are low again.
Nsp1 stretchs ref vdd vdd pmos_lvt l=20n nfin=1 asej={1*ad} adej={1*ad} psej={1*pd} pdej={1*pd} $ 1 fin: recharge has the whole clock low phase
Nsp2 stretchb fb stretchs vdd pmos_lvt l=20n nfin=1 asej={1*ad} adej={1*ad} psej={1*pd} pdej={1*pd} $ 1 fin: recharge has the whole clock low phase
Nsn1 stretchb qu vss vss nmos_lvt l=20n nfin=2 asej={2*ad} adej={2*ad} psej={2*pd} pdej={2*pd} $ 2 fins: fast set, overrides the pmos pair in acquisition
Nsn2 stretchb qd vss vss nmos_lvt l=20n nfin=2 asej={2*ad} adej={2*ad} psej={2*pd} pdej={2*pd} $ 2 fins: fast set, overrides the pmos pair in acquisition
Ns1n stretch stretchb vss vss nmos_lvt l=20n nfin=1 asej={1*ad} adej={1*ad} psej={1*pd} pdej={1*pd} $ 1 fin: drives only the resistor
Ns1p stretch stretchb vdd vdd pmos_lvt l=20n nfin=1 asej={1*ad} adej={1*ad} psej={1*pd} pdej={1*pd} $ 1 fin: drives only the resistor
* Most of the delay is this RC into a gate, because it spreads less over the
* corners than a chain of long devices.
Rwin stretch stretchr {200k*rscale}
Ns2n sampleb stretchr vss vss nmos_lvt l=20n nfin=2 asej={2*ad} adej={2*ad} psej={2*pd} pdej={2*pd} $ 2 fins: gate is the load of the window RC
Ns2p sampleb stretchr vdd vdd pmos_lvt l=20n nfin=2 asej={2*ad} adej={2*ad} psej={2*pd} pdej={2*pd} $ 2 fins: gate is the load of the window RC
Ns3n sample sampleb vss vss nmos_lvt l=20n nfin=1 asej={1*ad} adej={1*ad} psej={1*pd} pdej={1*pd} $ 1 fin: sharpens the clock for the flip-flop
Ns3p sample sampleb vdd vdd pmos_lvt l=20n nfin=1 asej={1*ad} adej={1*ad} psej={1*pd} pdej={1*pd} $ 1 fin: sharpens the clock for the flip-flop

* WINDOW FLIP-FLOP
Nf1p f1s eitherb vdd vdd pmos_lvt l=20n nfin=1 asej={1*ad} adej={1*ad} psej={1*pd} pdej={1*pd} $ 1 fin: minimum TSPC stage
Nf2p f1 sample f1s vdd pmos_lvt l=20n nfin=1 asej={1*ad} adej={1*ad} psej={1*pd} pdej={1*pd} $ 1 fin: minimum TSPC stage
Nf3n f1 eitherb vss vss nmos_lvt l=20n nfin=1 asej={1*ad} adej={1*ad} psej={1*pd} pdej={1*pd} $ 1 fin: minimum TSPC stage
Nf4p f2 sample vdd vdd pmos_lvt l=20n nfin=1 asej={1*ad} adej={1*ad} psej={1*pd} pdej={1*pd} $ 1 fin: minimum TSPC stage
Nf5n f2 f1 f2s vss nmos_lvt l=20n nfin=1 asej={1*ad} adej={1*ad} psej={1*pd} pdej={1*pd} $ 1 fin: minimum TSPC stage
Nf6n f2s sample vss vss nmos_lvt l=20n nfin=1 asej={1*ad} adej={1*ad} psej={1*pd} pdej={1*pd} $ 1 fin: minimum TSPC stage
Nf7p f3 f2 vdd vdd pmos_lvt l=20n nfin=1 asej={1*ad} adej={1*ad} psej={1*pd} pdej={1*pd} $ 1 fin: minimum TSPC stage
Nf8n f3 sample f3s vss nmos_lvt l=20n nfin=1 asej={1*ad} adej={1*ad} psej={1*pd} pdej={1*pd} $ 1 fin: minimum TSPC stage
Nf9n f3s f2 vss vss nmos_lvt l=20n nfin=1 asej={1*ad} adej={1*ad} psej={1*pd} pdej={1*pd} $ 1 fin: minimum TSPC stage

* NEAR OUTPUT
* f3 floats while sample is low, which lasts as long as both clocks are stopped,
* so a weak keeper holds it.
Nnon near f3 vss vss nmos_lvt l=20n nfin=2 asej={2*ad} adej={2*ad} psej={2*pd} pdej={2*pd} $ 2 fins: lock detector input and 1 fF
Nnop near f3 vdd vdd pmos_lvt l=20n nfin=2 asej={2*ad} adej={2*ad} psej={2*pd} pdej={2*pd} $ 2 fins: lock detector input and 1 fF
Nkn f3 near vss vss nmos_lvt l=80n nfin=1 asej={1*ad} adej={1*ad} psej={1*pd} pdej={1*pd} $ 1 fin, 80 nm: weak, the TSPC stage overrides it
Nkp f3 near vdd vdd pmos_lvt l=80n nfin=1 asej={1*ad} adej={1*ad} psej={1*pd} pdej={1*pd} $ 1 fin, 80 nm: weak, the TSPC stage overrides it

* WIRING
Cw_xus xus vss {0.15f*cscale*wscale}
Cw_xu xu vss {0.15f*cscale*wscale}
Cw_xum xum vss {0.15f*cscale*wscale}
Cw_yu yu vss {0.15f*cscale*wscale}
Cw_yus yus vss {0.15f*cscale*wscale}
Cw_qu qu vss {0.15f*cscale*wscale}
Cw_xds xds vss {0.15f*cscale*wscale}
Cw_xd xd vss {0.15f*cscale*wscale}
Cw_xdm xdm vss {0.15f*cscale*wscale}
Cw_yd yd vss {0.15f*cscale*wscale}
Cw_yds yds vss {0.15f*cscale*wscale}
Cw_qd qd vss {0.15f*cscale*wscale}
Cw_pu pu vss {0.15f*cscale*wscale}
Cw_pd pd vss {0.15f*cscale*wscale}
Cw_eithers eithers vss {0.15f*cscale*wscale}
Cw_eitherb eitherb vss {0.15f*cscale*wscale}
Cw_stretchs stretchs vss {0.15f*cscale*wscale}
Cw_stretchb stretchb vss {0.15f*cscale*wscale}
Cw_stretch stretch vss {0.15f*cscale*wscale}
Cw_stretchr stretchr vss {0.15f*cscale*wscale}
Cw_sampleb sampleb vss {0.15f*cscale*wscale}
Cw_sample sample vss {0.15f*cscale*wscale}
Cw_f1s f1s vss {0.15f*cscale*wscale}
Cw_f1 f1 vss {0.15f*cscale*wscale}
Cw_f2 f2 vss {0.15f*cscale*wscale}
Cw_f2s f2s vss {0.15f*cscale*wscale}
Cw_f3 f3 vss {0.15f*cscale*wscale}
Cw_f3s f3s vss {0.15f*cscale*wscale}
.ends pfd
