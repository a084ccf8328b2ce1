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
* One fin per 5 uA unit at 100 nm keeps gm/I near 8 per volt at ff_cold, where
* the unit current is highest and the subthreshold slope steepest. Every device
* is one instance, so its threshold offset is drawn once.
Nsrc0 sup gp0 vdd vdd pmos_lvt l=100n nfin=1 asej={1*ad} adej={1*ad} psej={1*pd} pdej={1*pd} $ 1 unit, the length of Nref in bias
Nsrc1 sup gp1 vdd vdd pmos_lvt l=100n nfin=2 asej={2*ad} adej={2*ad} psej={2*pd} pdej={2*pd} $ 2 units
Nsrc2 sup gp2 vdd vdd pmos_lvt l=100n nfin=4 asej={4*ad} adej={4*ad} psej={4*pd} pdej={4*pd} $ 4 units
Nsrc3 sup gp3 vdd vdd pmos_lvt l=100n nfin=8 asej={8*ad} adej={8*ad} psej={8*pd} pdej={8*pd} $ 8 units
Nsrc4 sup gp4 vdd vdd pmos_lvt l=100n nfin=16 asej={16*ad} adej={16*ad} psej={16*pd} pdej={16*pd} $ 16 units

* DOWN SINKS
Nsnk0 sdn gn0 vss vss nmos_slvt l=240n nfin=1 asej={1*ad} adej={1*ad} psej={1*pd} pdej={1*pd} $ 1 unit: 240 nm for gm/I under 8, slvt for the servo's output range
Nsnk1 sdn gn1 vss vss nmos_slvt l=240n nfin=2 asej={2*ad} adej={2*ad} psej={2*pd} pdej={2*pd} $ 2 units
Nsnk2 sdn gn2 vss vss nmos_slvt l=240n nfin=4 asej={4*ad} adej={4*ad} psej={4*pd} pdej={4*pd} $ 4 units
Nsnk3 sdn gn3 vss vss nmos_slvt l=240n nfin=8 asej={8*ad} adej={8*ad} psej={8*pd} pdej={8*pd} $ 8 units
Nsnk4 sdn gn4 vss vss nmos_slvt l=240n nfin=16 asej={16*ad} adej={16*ad} psej={16*pd} pdej={16*pd} $ 16 units

* STEERING
* The detector drives these gates directly. upb and dnb are one stage later
* than up and dn and full swing in lock, where up and dn are not. The pmos half
* of the down switch lets dnb steer both sources alike, which centres the
* static offset (it was 3 ps with the nmos alone).
Nupvc pcu upb sup vdd pmos_slvt l=20n nfin=12 asej={12*ad} adej={12*ad} psej={12*pd} pdej={12*pd} $ 12 fins: 60 mV at 70 uA, the most the detector can drive
Nupbuf vbuf up sup vdd pmos_slvt l=20n nfin=12 asej={12*ad} adej={12*ad} psej={12*pd} pdej={12*pd} $ matches Nupvc, so sup holds still
Ndnvc pcd dn sdn vss nmos_slvt l=20n nfin=12 asej={12*ad} adej={12*ad} psej={12*pd} pdej={12*pd} $ 12 fins: as Nupvc
Ndnvcp pcd dnb sdn vdd pmos_slvt l=20n nfin=12 asej={12*ad} adej={12*ad} psej={12*pd} pdej={12*pd} $ 12 fins: pmos half of the down switch
Ndnbuf vbuf dnb sdn vss nmos_slvt l=20n nfin=12 asej={12*ad} adej={12*ad} psej={12*pd} pdej={12*pd} $ matches Ndnvc

* HOLD
* Each hold device sits at VC, on the side of the window where its own source
* is short of headroom. In hold it is deeply off, and the dump takes the source
* into vbuf, so the open device sees only the dump's drop.
Nholdbp holdb hold vdd vdd pmos_lvt l=20n nfin=1 asej={1*ad} adej={1*ad} psej={1*pd} pdej={1*pd} $ 1 fin: static control
Nholdbn holdb hold vss vss nmos_lvt l=20n nfin=1 asej={1*ad} adej={1*ad} psej={1*pd} pdej={1*pd} $ 1 fin: static control
Nholdp vc hold pcu vdd pmos_lvt l=20n nfin=64 asej={64*ad} adej={64*ad} psej={64*pd} pdej={64*pd} $ 64 fins: 20 mV at 70 uA, lvt for low leakage in hold at ss_hot
Nholdn vc holdb pcd vss nmos_slvt l=20n nfin=64 asej={64*ad} adej={64*ad} psej={64*pd} pdej={64*pd} $ 64 fins: as Nholdp at the bottom of the window
Ndumpp vbuf holdb sup vdd pmos_slvt l=20n nfin=12 asej={12*ad} adej={12*ad} psej={12*pd} pdej={12*pd} $ 12 fins: 40 mV at code 20
Ndumpn vbuf hold sdn vss nmos_slvt l=20n nfin=12 asej={12*ad} adej={12*ad} psej={12*pd} pdej={12*pd} $ 12 fins: as Ndumpp

* REPLICA LEG
* Longer channels buy almost no output resistance in this PDK, so plain
* mirrors let the up and down currents drift apart across the window. A
* half-size copy of the pump on the same code, switches and hold devices
* included, is servoed to balance with its middle node at VC. Bit 0 cannot be
* halved, so its copy is full size.
Nrepsrc0 repsp gp0 vdd vdd pmos_lvt l=100n nfin=1 asej={1*ad} adej={1*ad} psej={1*pd} pdej={1*pd} $ as Nsrc0
Nrepsrc1 repsp gp1 vdd vdd pmos_lvt l=100n nfin=1 asej={1*ad} adej={1*ad} psej={1*pd} pdej={1*pd} $ half of Nsrc1
Nrepsrc2 repsp gp2 vdd vdd pmos_lvt l=100n nfin=2 asej={2*ad} adej={2*ad} psej={2*pd} pdej={2*pd} $ half of Nsrc2
Nrepsrc3 repsp gp3 vdd vdd pmos_lvt l=100n nfin=4 asej={4*ad} adej={4*ad} psej={4*pd} pdej={4*pd} $ half of Nsrc3
Nrepsrc4 repsp gp4 vdd vdd pmos_lvt l=100n nfin=8 asej={8*ad} adej={8*ad} psej={8*pd} pdej={8*pd} $ half of Nsrc4
Nrepswp reppc vss repsp vdd pmos_slvt l=20n nfin=6 asej={6*ad} adej={6*ad} psej={6*pd} pdej={6*pd} $ half of Nupvc
Nrephp repmid vss reppc vdd pmos_lvt l=20n nfin=32 asej={32*ad} adej={32*ad} psej={32*pd} pdej={32*pd} $ half of Nholdp
Nrephn repmid vdd repnc vss nmos_slvt l=20n nfin=32 asej={32*ad} adej={32*ad} psej={32*pd} pdej={32*pd} $ half of Nholdn
Nrepswn repnc vdd repsn vss nmos_slvt l=20n nfin=6 asej={6*ad} adej={6*ad} psej={6*pd} pdej={6*pd} $ half of Ndnvc
Nrepswnp repnc vss repsn vdd pmos_slvt l=20n nfin=6 asej={6*ad} adej={6*ad} psej={6*pd} pdej={6*pd} $ half of Ndnvcp
Nrepsnk0 repsn gn0 vss vss nmos_slvt l=240n nfin=1 asej={1*ad} adej={1*ad} psej={1*pd} pdej={1*pd} $ as Nsnk0
Nrepsnk1 repsn gn1 vss vss nmos_slvt l=240n nfin=1 asej={1*ad} adej={1*ad} psej={1*pd} pdej={1*pd} $ half of Nsnk1
Nrepsnk2 repsn gn2 vss vss nmos_slvt l=240n nfin=2 asej={2*ad} adej={2*ad} psej={2*pd} pdej={2*pd} $ half of Nsnk2
Nrepsnk3 repsn gn3 vss vss nmos_slvt l=240n nfin=4 asej={4*ad} adej={4*ad} psej={4*pd} pdej={4*pd} $ half of Nsnk3
Nrepsnk4 repsn gn4 vss vss nmos_slvt l=240n nfin=8 asej={8*ad} adej={8*ad} psej={8*pd} pdej={8*pd} $ half of Nsnk4

* SERVO
* The bias sets the up sources. The servo integrates on vbncp until the
* replica's middle node sits at VC, so the sinks follow the sources. The bias
* only clears vbncp in power-down.
Nsrvtail srvtail vbn vss vss nmos_lvt l=40n nfin=4 asej={4*ad} adej={4*ad} psej={4*pd} pdej={4*pd} $ 10 uA from vbn
Nsrvinp srvmir repmid srvtail vss nmos_slvt l=20n nfin=4 asej={4*ad} adej={4*ad} psej={4*pd} pdej={4*pd} $ slvt: leaves the tail 0.1 V at VC = 0.3 V
Nsrvinn vbncp vc srvtail vss nmos_slvt l=20n nfin=4 asej={4*ad} adej={4*ad} psej={4*pd} pdej={4*pd} $ matches Nsrvinp
Nsrvldp srvmir srvmir vdd vdd pmos_slvt l=40n nfin=4 asej={4*ad} adej={4*ad} psej={4*pd} pdej={4*pd} $ 4 fins: low Vsg keeps the pair saturated at 0.45 V
Nsrvldn vbncp srvmir vdd vdd pmos_slvt l=40n nfin=4 asej={4*ad} adej={4*ad} psej={4*pd} pdej={4*pd} $ matches Nsrvldp
Csrv vbncp vss {0.25p*cscale} $ dominant pole of the servo loop, small enough to settle in 20 ns

* BUFFER
* Two stages, so both first-stage drains sit at the same voltage whatever VC
* is. In a single-stage follower the output drain moves with VC and the
* mirror drain does not, which costs a few mV of offset at the window edges.
Nbuftail buftail vbn vss vss nmos_lvt l=40n nfin=4 asej={4*ad} adej={4*ad} psej={4*pd} pdej={4*pd} $ 10 uA from vbn
Nbufinp bufout1 vc buftail vss nmos_slvt l=20n nfin=4 asej={4*ad} adej={4*ad} psej={4*pd} pdej={4*pd} $ slvt: leaves the tail 0.1 V at VC = 0.3 V
Nbufinn bufmir vbuf buftail vss nmos_slvt l=20n nfin=4 asej={4*ad} adej={4*ad} psej={4*pd} pdej={4*pd} $ matches Nbufinp
Nbufldp bufmir bufmir vdd vdd pmos_slvt l=40n nfin=4 asej={4*ad} adej={4*ad} psej={4*pd} pdej={4*pd} $ 4 fins: low Vsg keeps the pair saturated at 0.45 V
Nbufldn bufout1 bufmir vdd vdd pmos_slvt l=40n nfin=4 asej={4*ad} adej={4*ad} psej={4*pd} pdej={4*pd} $ matches Nbufldp
Nbufdrv vbuf bufout1 vdd vdd pmos_slvt l=40n nfin=120 asej={120*ad} adej={120*ad} psej={120*pd} pdej={120*pd} $ 120 fins: the load's current density, so no systematic offset
Nbufsink vbuf vbn vss vss nmos_lvt l=40n nfin=60 asej={60*ad} adej={60*ad} psej={60*pd} pdej={60*pd} $ 60 fins: 150 uA, covers code 20 at ff_cold (140 uA)
Cbufc bufout1 vbuf {0.25p*cscale} $ Miller compensation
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
Cw_pcu pcu vss {0.15f*cscale*wscale}
Cw_pcd pcd vss {0.15f*cscale*wscale}
Cw_holdb holdb vss {0.15f*cscale*wscale}
Cw_vbuf vbuf vss {0.15f*cscale*wscale}
Cw_repsp repsp vss {0.15f*cscale*wscale}
Cw_reppc reppc vss {0.15f*cscale*wscale}
Cw_repmid repmid vss {0.15f*cscale*wscale}
Cw_repnc repnc vss {0.15f*cscale*wscale}
Cw_repsn repsn vss {0.15f*cscale*wscale}
Cw_srvtail srvtail vss {0.15f*cscale*wscale}
Cw_srvmir srvmir vss {0.15f*cscale*wscale}
Cw_buftail buftail vss {0.15f*cscale*wscale}
Cw_bufmir bufmir vss {0.15f*cscale*wscale}
Cw_bufout1 bufout1 vss {0.15f*cscale*wscale}
.ends
