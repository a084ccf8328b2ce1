.subckt pump up upb dn dnb hold icp0 icp1 icp2 icp3 icp4 vc vbn vbpcp vbncp vdd vss
.param ad=7.3e-16 pd=5.4e-8

* CODE SELECT
* A bit that is off parks its unit gates at the rails. Nothing is switched in
* series with a unit, so the code costs no headroom.
* bit 0
Nicpbp0 icpb0 icp0 vdd vdd pmos_lvt l=20n nfin=1 asej={1*ad} adej={1*ad} psej={1*pd} pdej={1*pd} $ 1 fin: static code
Nicpbn0 icpb0 icp0 vss vss nmos_lvt l=20n nfin=1 asej={1*ad} adej={1*ad} psej={1*pd} pdej={1*pd} $ 1 fin: static code
Nselp0 gp0 icpb0 vbpcp vdd pmos_lvt l=20n nfin=1 asej={1*ad} adej={1*ad} psej={1*pd} pdej={1*pd} $ 1 fin: gate charge only
Noffp0 gp0 icp0 vdd vdd pmos_lvt l=20n nfin=1 asej={1*ad} adej={1*ad} psej={1*pd} pdej={1*pd} $ 1 fin: pull-up only
Nseln0 gn0 icp0 vbncp vss nmos_lvt l=20n nfin=1 asej={1*ad} adej={1*ad} psej={1*pd} pdej={1*pd} $ 1 fin: gate charge only
Noffn0 gn0 icpb0 vss vss nmos_lvt l=20n nfin=1 asej={1*ad} adej={1*ad} psej={1*pd} pdej={1*pd} $ 1 fin: pull-down only
* bit 1
Nicpbp1 icpb1 icp1 vdd vdd pmos_lvt l=20n nfin=1 asej={1*ad} adej={1*ad} psej={1*pd} pdej={1*pd} $ 1 fin: static code
Nicpbn1 icpb1 icp1 vss vss nmos_lvt l=20n nfin=1 asej={1*ad} adej={1*ad} psej={1*pd} pdej={1*pd} $ 1 fin: static code
Nselp1 gp1 icpb1 vbpcp vdd pmos_lvt l=20n nfin=1 asej={1*ad} adej={1*ad} psej={1*pd} pdej={1*pd} $ 1 fin: gate charge only
Noffp1 gp1 icp1 vdd vdd pmos_lvt l=20n nfin=1 asej={1*ad} adej={1*ad} psej={1*pd} pdej={1*pd} $ 1 fin: pull-up only
Nseln1 gn1 icp1 vbncp vss nmos_lvt l=20n nfin=1 asej={1*ad} adej={1*ad} psej={1*pd} pdej={1*pd} $ 1 fin: gate charge only
Noffn1 gn1 icpb1 vss vss nmos_lvt l=20n nfin=1 asej={1*ad} adej={1*ad} psej={1*pd} pdej={1*pd} $ 1 fin: pull-down only
* bit 2
Nicpbp2 icpb2 icp2 vdd vdd pmos_lvt l=20n nfin=1 asej={1*ad} adej={1*ad} psej={1*pd} pdej={1*pd} $ 1 fin: static code
Nicpbn2 icpb2 icp2 vss vss nmos_lvt l=20n nfin=1 asej={1*ad} adej={1*ad} psej={1*pd} pdej={1*pd} $ 1 fin: static code
Nselp2 gp2 icpb2 vbpcp vdd pmos_lvt l=20n nfin=1 asej={1*ad} adej={1*ad} psej={1*pd} pdej={1*pd} $ 1 fin: gate charge only
Noffp2 gp2 icp2 vdd vdd pmos_lvt l=20n nfin=1 asej={1*ad} adej={1*ad} psej={1*pd} pdej={1*pd} $ 1 fin: pull-up only
Nseln2 gn2 icp2 vbncp vss nmos_lvt l=20n nfin=1 asej={1*ad} adej={1*ad} psej={1*pd} pdej={1*pd} $ 1 fin: gate charge only
Noffn2 gn2 icpb2 vss vss nmos_lvt l=20n nfin=1 asej={1*ad} adej={1*ad} psej={1*pd} pdej={1*pd} $ 1 fin: pull-down only
* bit 3
Nicpbp3 icpb3 icp3 vdd vdd pmos_lvt l=20n nfin=1 asej={1*ad} adej={1*ad} psej={1*pd} pdej={1*pd} $ 1 fin: static code
Nicpbn3 icpb3 icp3 vss vss nmos_lvt l=20n nfin=1 asej={1*ad} adej={1*ad} psej={1*pd} pdej={1*pd} $ 1 fin: static code
Nselp3 gp3 icpb3 vbpcp vdd pmos_lvt l=20n nfin=1 asej={1*ad} adej={1*ad} psej={1*pd} pdej={1*pd} $ 1 fin: gate charge only
Noffp3 gp3 icp3 vdd vdd pmos_lvt l=20n nfin=1 asej={1*ad} adej={1*ad} psej={1*pd} pdej={1*pd} $ 1 fin: pull-up only
Nseln3 gn3 icp3 vbncp vss nmos_lvt l=20n nfin=1 asej={1*ad} adej={1*ad} psej={1*pd} pdej={1*pd} $ 1 fin: gate charge only
Noffn3 gn3 icpb3 vss vss nmos_lvt l=20n nfin=1 asej={1*ad} adej={1*ad} psej={1*pd} pdej={1*pd} $ 1 fin: pull-down only
* bit 4
Nicpbp4 icpb4 icp4 vdd vdd pmos_lvt l=20n nfin=1 asej={1*ad} adej={1*ad} psej={1*pd} pdej={1*pd} $ 1 fin: static code
Nicpbn4 icpb4 icp4 vss vss nmos_lvt l=20n nfin=1 asej={1*ad} adej={1*ad} psej={1*pd} pdej={1*pd} $ 1 fin: static code
Nselp4 gp4 icpb4 vbpcp vdd pmos_lvt l=20n nfin=1 asej={1*ad} adej={1*ad} psej={1*pd} pdej={1*pd} $ 1 fin: gate charge only
Noffp4 gp4 icp4 vdd vdd pmos_lvt l=20n nfin=1 asej={1*ad} adej={1*ad} psej={1*pd} pdej={1*pd} $ 1 fin: pull-up only
Nseln4 gn4 icp4 vbncp vss nmos_lvt l=20n nfin=1 asej={1*ad} adej={1*ad} psej={1*pd} pdej={1*pd} $ 1 fin: gate charge only
Noffn4 gn4 icpb4 vss vss nmos_lvt l=20n nfin=1 asej={1*ad} adej={1*ad} psej={1*pd} pdej={1*pd} $ 1 fin: pull-down only

* UP SOURCES
Nsrc0 sup gp0 vdd vdd pmos_lvt l=40n nfin=4 asej={4*ad} adej={4*ad} psej={4*pd} pdej={4*pd} $ 1 unit of 4 fins: weak inversion, saturates near 4 kT/q
Nsrc1 sup gp1 vdd vdd pmos_lvt l=40n nfin=8 asej={8*ad} adej={8*ad} psej={8*pd} pdej={8*pd} $ 2 units of 4 fins
Nsrc2 sup gp2 vdd vdd pmos_lvt l=40n nfin=16 asej={16*ad} adej={16*ad} psej={16*pd} pdej={16*pd} $ 4 units of 4 fins
Nsrc3 sup gp3 vdd vdd pmos_lvt l=40n nfin=32 asej={32*ad} adej={32*ad} psej={32*pd} pdej={32*pd} $ 8 units of 4 fins
Nsrc4 sup gp4 vdd vdd pmos_lvt l=40n nfin=64 asej={64*ad} adej={64*ad} psej={64*pd} pdej={64*pd} $ 16 units of 4 fins

* DOWN SINKS
Nsnk0 sdn gn0 vss vss nmos_lvt l=40n nfin=2 asej={2*ad} adej={2*ad} psej={2*pd} pdej={2*pd} $ 1 unit of 2 fins, as Nref in bias
Nsnk1 sdn gn1 vss vss nmos_lvt l=40n nfin=4 asej={4*ad} adej={4*ad} psej={4*pd} pdej={4*pd} $ 2 units of 2 fins
Nsnk2 sdn gn2 vss vss nmos_lvt l=40n nfin=8 asej={8*ad} adej={8*ad} psej={8*pd} pdej={8*pd} $ 4 units of 2 fins
Nsnk3 sdn gn3 vss vss nmos_lvt l=40n nfin=16 asej={16*ad} adej={16*ad} psej={16*pd} pdej={16*pd} $ 8 units of 2 fins
Nsnk4 sdn gn4 vss vss nmos_lvt l=40n nfin=32 asej={32*ad} adej={32*ad} psej={32*pd} pdej={32*pd} $ 16 units of 2 fins

* HOLD
* Hold opens the series device between each source and its steering pair and
* dumps the source into vbuf. The open device then sees only the dump drop, so
* it leaks pA into xup or xdn even when the PFD holds up or dn high.
Nholdbp holdb hold vdd vdd pmos_lvt l=20n nfin=1 asej={1*ad} adej={1*ad} psej={1*pd} pdej={1*pd} $ 1 fin: static control
Nholdbn holdb hold vss vss nmos_lvt l=20n nfin=1 asej={1*ad} adej={1*ad} psej={1*pd} pdej={1*pd} $ 1 fin: static control
Nholdp xup hold sup vdd pmos_rvt l=20n nfin=48 asej={48*ad} adej={48*ad} psej={48*pd} pdej={48*pd} $ 48 fins: about 10 mV at 35 uA, rvt so it stays off in hold at VC = 0.5 V
Ndumpp vbuf holdb sup vdd pmos_slvt l=20n nfin=24 asej={24*ad} adej={24*ad} psej={24*pd} pdej={24*pd} $ 24 fins: holds the drop across Nholdp near 10 mV in hold
Nholdn xdn holdb sdn vss nmos_slvt l=20n nfin=48 asej={48*ad} adej={48*ad} psej={48*pd} pdej={48*pd} $ 48 fins: as Nholdp, slvt since its gate sits far below VC
Ndumpn vbuf hold sdn vss nmos_slvt l=20n nfin=12 asej={12*ad} adej={12*ad} psej={12*pd} pdej={12*pd} $ 12 fins: Nholdn is deeply off in hold, so this drop does not matter

* STEERING
Nupvc vc upb xup vdd pmos_slvt l=20n nfin=6 asej={6*ad} adej={6*ad} psej={6*pd} pdej={6*pd} $ 6 fins: the PFD drive limit, slvt for headroom
Nupbuf vbuf up xup vdd pmos_slvt l=20n nfin=6 asej={6*ad} adej={6*ad} psej={6*pd} pdej={6*pd} $ matches Nupvc, so xup holds still
Ndnvc vc dn xdn vss nmos_slvt l=20n nfin=6 asej={6*ad} adej={6*ad} psej={6*pd} pdej={6*pd} $ 6 fins: the PFD drive limit
Ndnbuf vbuf dnb xdn vss nmos_slvt l=20n nfin=6 asej={6*ad} adej={6*ad} psej={6*pd} pdej={6*pd} $ matches Ndnvc

* REPLICA LEG
* Longer channels buy almost no output resistance in this PDK, so plain
* mirrors let the up and down currents drift apart by over 10% across the
* window. A half-size copy of the pump on the same code, hold and switch
* devices included, is servoed to balance with its middle node at VC.
Nrepsrc0 repsp gp0 vdd vdd pmos_lvt l=40n nfin=2 asej={2*ad} adej={2*ad} psej={2*pd} pdej={2*pd} $ half of Nsrc0
Nrepsrc1 repsp gp1 vdd vdd pmos_lvt l=40n nfin=4 asej={4*ad} adej={4*ad} psej={4*pd} pdej={4*pd} $ half of Nsrc1
Nrepsrc2 repsp gp2 vdd vdd pmos_lvt l=40n nfin=8 asej={8*ad} adej={8*ad} psej={8*pd} pdej={8*pd} $ half of Nsrc2
Nrepsrc3 repsp gp3 vdd vdd pmos_lvt l=40n nfin=16 asej={16*ad} adej={16*ad} psej={16*pd} pdej={16*pd} $ half of Nsrc3
Nrepsrc4 repsp gp4 vdd vdd pmos_lvt l=40n nfin=32 asej={32*ad} adej={32*ad} psej={32*pd} pdej={32*pd} $ half of Nsrc4
Nrepholdp repxp vss repsp vdd pmos_rvt l=20n nfin=24 asej={24*ad} adej={24*ad} psej={24*pd} pdej={24*pd} $ half of Nholdp
Nrepswp repmid vss repxp vdd pmos_slvt l=20n nfin=3 asej={3*ad} adej={3*ad} psej={3*pd} pdej={3*pd} $ half of Nupvc
Nrepswn repmid vdd repxn vss nmos_slvt l=20n nfin=3 asej={3*ad} adej={3*ad} psej={3*pd} pdej={3*pd} $ half of Ndnvc
Nrepholdn repxn vdd repsn vss nmos_slvt l=20n nfin=24 asej={24*ad} adej={24*ad} psej={24*pd} pdej={24*pd} $ half of Nholdn
Nrepsnk0 repsn gn0 vss vss nmos_lvt l=40n nfin=1 asej={1*ad} adej={1*ad} psej={1*pd} pdej={1*pd} $ half of Nsnk0
Nrepsnk1 repsn gn1 vss vss nmos_lvt l=40n nfin=2 asej={2*ad} adej={2*ad} psej={2*pd} pdej={2*pd} $ half of Nsnk1
Nrepsnk2 repsn gn2 vss vss nmos_lvt l=40n nfin=4 asej={4*ad} adej={4*ad} psej={4*pd} pdej={4*pd} $ half of Nsnk2
Nrepsnk3 repsn gn3 vss vss nmos_lvt l=40n nfin=8 asej={8*ad} adej={8*ad} psej={8*pd} pdej={8*pd} $ half of Nsnk3
Nrepsnk4 repsn gn4 vss vss nmos_lvt l=40n nfin=16 asej={16*ad} adej={16*ad} psej={16*pd} pdej={16*pd} $ half of Nsnk4
Crep repmid vss {1p*cscale} $ dominant pole of the servo loop

* SERVO
* The output is summed into vbpcp at the diode in the bias block. The bias sets
* the nominal gate voltage and the servo only trims it.
Nsrvtail srvtail vbn vss vss nmos_lvt l=40n nfin=4 asej={4*ad} adej={4*ad} psej={4*pd} pdej={4*pd} $ 10 uA from vbn
Nsrvinp srvmir repmid srvtail vss nmos_slvt l=20n nfin=4 asej={4*ad} adej={4*ad} psej={4*pd} pdej={4*pd} $ slvt: leaves the tail 0.1 V at VC = 0.3 V
Nsrvinn vbpcp vc srvtail vss nmos_slvt l=20n nfin=4 asej={4*ad} adej={4*ad} psej={4*pd} pdej={4*pd} $ matches Nsrvinp
Nsrvldp srvmir srvmir vdd vdd pmos_slvt l=40n nfin=4 asej={4*ad} adej={4*ad} psej={4*pd} pdej={4*pd} $ 4 fins: low Vsg keeps the pair saturated at 0.5 V
Nsrvldn vbpcp srvmir vdd vdd pmos_slvt l=40n nfin=4 asej={4*ad} adej={4*ad} psej={4*pd} pdej={4*pd} $ matches Nsrvldp

* BUFFER
* Two stages, so both first-stage drains sit at the same voltage whatever VC
* is. In a single-stage follower the output drain moves with VC and the
* mirror drain does not, which costs a few mV of offset at the window edges.
Nbuftail buftail vbn vss vss nmos_lvt l=40n nfin=4 asej={4*ad} adej={4*ad} psej={4*pd} pdej={4*pd} $ 10 uA from vbn
Nbufinp bufout1 vc buftail vss nmos_slvt l=20n nfin=4 asej={4*ad} adej={4*ad} psej={4*pd} pdej={4*pd} $ slvt: leaves the tail 0.1 V at VC = 0.3 V
Nbufinn bufmir vbuf buftail vss nmos_slvt l=20n nfin=4 asej={4*ad} adej={4*ad} psej={4*pd} pdej={4*pd} $ matches Nbufinp
Nbufldp bufmir bufmir vdd vdd pmos_slvt l=40n nfin=4 asej={4*ad} adej={4*ad} psej={4*pd} pdej={4*pd} $ 4 fins: low Vsg keeps the pair saturated at 0.5 V
Nbufldn bufout1 bufmir vdd vdd pmos_slvt l=40n nfin=4 asej={4*ad} adej={4*ad} psej={4*pd} pdej={4*pd} $ matches Nbufldp
Nbufdrv vbuf bufout1 vdd vdd pmos_slvt l=40n nfin=64 asej={64*ad} adej={64*ad} psej={64*pd} pdej={64*pd} $ 64 fins: same current density as the load, no systematic offset
Nbufsink vbuf vbn vss vss nmos_lvt l=40n nfin=32 asej={32*ad} adej={32*ad} psej={32*pd} pdej={32*pd} $ 32 fins: 80 uA, covers the 77.5 uA top code
Cbufc bufout1 vbuf {0.25p*cscale} $ Miller compensation, 70 degrees of margin
Cbuf vbuf vss {1p*cscale} $ takes the current steps until the loop responds

* WIRE LOADS
Cw_icpb0 icpb0 vss {0.15f*cscale*wscale}
Cw_icpb1 icpb1 vss {0.15f*cscale*wscale}
Cw_icpb2 icpb2 vss {0.15f*cscale*wscale}
Cw_icpb3 icpb3 vss {0.15f*cscale*wscale}
Cw_icpb4 icpb4 vss {0.15f*cscale*wscale}
Cw_gp0 gp0 vss {0.15f*cscale*wscale}
Cw_gp1 gp1 vss {0.15f*cscale*wscale}
Cw_gp2 gp2 vss {0.15f*cscale*wscale}
Cw_gp3 gp3 vss {0.15f*cscale*wscale}
Cw_gp4 gp4 vss {0.15f*cscale*wscale}
Cw_gn0 gn0 vss {0.15f*cscale*wscale}
Cw_gn1 gn1 vss {0.15f*cscale*wscale}
Cw_gn2 gn2 vss {0.15f*cscale*wscale}
Cw_gn3 gn3 vss {0.15f*cscale*wscale}
Cw_gn4 gn4 vss {0.15f*cscale*wscale}
Cw_sup sup vss {0.15f*cscale*wscale}
Cw_sdn sdn vss {0.15f*cscale*wscale}
Cw_xup xup vss {0.15f*cscale*wscale}
Cw_xdn xdn vss {0.15f*cscale*wscale}
Cw_holdb holdb vss {0.15f*cscale*wscale}
Cw_vbuf vbuf vss {0.15f*cscale*wscale}
Cw_repsp repsp vss {0.15f*cscale*wscale}
Cw_repxp repxp vss {0.15f*cscale*wscale}
Cw_repmid repmid vss {0.15f*cscale*wscale}
Cw_repxn repxn vss {0.15f*cscale*wscale}
Cw_repsn repsn vss {0.15f*cscale*wscale}
Cw_srvtail srvtail vss {0.15f*cscale*wscale}
Cw_srvmir srvmir vss {0.15f*cscale*wscale}
Cw_buftail buftail vss {0.15f*cscale*wscale}
Cw_bufmir bufmir vss {0.15f*cscale*wscale}
Cw_bufout1 bufout1 vss {0.15f*cscale*wscale}
.ends
