.subckt preset pre vc vc1 vbn vdd vss
.param ad=7.3e-16 pd=5.4e-8

* REFERENCE DIVIDER
Rtop vdd ref {325k*rscale}
Rbot ref dfoot {375k*rscale}
Ndiv dfoot pre vss vss nmos_lvt l=20n nfin=1 asej={1*ad} adej={1*ad} psej={1*pd} pdej={1*pd} $ 1 fin: 1 uA, under 1 mV drop

* FOLLOWER OTA
* The switches sit on the drain side, so the vbn devices keep their sources at
* vss and do not kick the shared bias when pre toggles.
Nftail fsw vbn vss vss nmos_lvt l=40n nfin=8 asej={8*ad} adej={8*ad} psej={8*pd} pdej={8*pd} $ 8 fins: 20 uA from vbn
Nfsw ftail pre fsw vss nmos_lvt l=20n nfin=4 asej={4*ad} adej={4*ad} psej={4*pd} pdej={4*pd} $ 4 fins: few mV at 20 uA
Nfref fg ref ftail vss nmos_slvt l=40n nfin=8 asej={8*ad} adej={8*ad} psej={8*pd} pdej={8*pd} $ 8 fins: weak inversion at the 0.375 V level
Nffb fd fo ftail vss nmos_slvt l=40n nfin=8 asej={8*ad} adej={8*ad} psej={8*pd} pdej={8*pd} $ 8 fins: matches the reference side
Nfld fd fd vdd vdd pmos_slvt l=40n nfin=32 asej={32*ad} adej={32*ad} psej={32*pd} pdej={32*pd} $ 32 fins: same current density as the source device, so the offset stays small
Nflo fg fd vdd vdd pmos_slvt l=40n nfin=32 asej={32*ad} adej={32*ad} psej={32*pd} pdej={32*pd} $ 32 fins: mirror of the diode

* FOLLOWER OUTPUT
Nfsrc fo fg vdd vdd pmos_slvt l=20n nfin=160 asej={160*ad} adej={160*ad} psej={160*pd} pdej={160*pd} $ 160 fins: mA slew into C1
Nfcp sd fd vdd vdd pmos_slvt l=40n nfin=32 asej={32*ad} adej={32*ad} psej={32*pd} pdej={32*pd} $ 32 fins: copies the feedback side current
Nfsd sd sd vss vss nmos_lvt l=40n nfin=4 asej={4*ad} adej={4*ad} psej={4*pd} pdej={4*pd} $ 4 fins: 10 uA diode
* Nfcp leaks into sd at 105 C even when off, and the sink would repeat that
* ten times, so the sink has its own switch.
Nfskw fo pre fsk vss nmos_lvt l=20n nfin=16 asej={16*ad} adej={16*ad} psej={16*pd} pdej={16*pd} $ 16 fins: a few mV at 200 uA
Nfsk fsk sd vss vss nmos_lvt l=40n nfin=40 asej={40*ad} adej={40*ad} psej={40*pd} pdej={40*pd} $ 40 fins: 100 uA at rest and 200 uA when fo is high, to pull C1 down
Nfoff fg pre vdd vdd pmos_lvt l=20n nfin=1 asej={1*ad} adej={1*ad} psej={1*pd} pdej={1*pd} $ 1 fin: holds the source gate high when off
* Parking fo at vdd leaves the off switches with their gates well below their
* sources at vc and vc1, so they stay off across the whole window.
Nfpu fo pre vdd vdd pmos_lvt l=40n nfin=1 asej={1*ad} adej={1*ad} psej={1*pd} pdej={1*pd} $ 1 fin: weak, so it cannot push vc while the switches open

* PRESET SWITCHES
Nsw1 vc1 pre fo vss nmos_slvt l=20n nfin=300 asej={300*ad} adej={300*ad} psej={300*pd} pdej={300*pd} $ 300 fins: about 60 ohm into C1 at ss_hot
Nsw2 vc pre fo vss nmos_slvt l=20n nfin=16 asej={16*ad} adej={16*ad} psej={16*pd} pdej={16*pd} $ 16 fins: C2 only

* CLAMP REFERENCES
* The clamp levels are fractions of VDD, 0.39 and 0.76, so they move only
* with the supply and stay outside the window from -40 to 105 C. Levels taken
* from vbn moved by 60 mV (lower) and 160 mV (upper) over temperature. The
* upper comparator trips 3 to 30 mV under uref, most at ff and 105 C, because
* its output must fall to the inverter's threshold.
Rctop vdd uref {168k*rscale}
Rcmid uref lref {259k*rscale}
Rcbot lref cfoot {273k*rscale}
Ncfoot cfoot vbn vss vss nmos_lvt l=20n nfin=16 asej={16*ad} adej={16*ad} psej={16*pd} pdej={16*pd} $ 16 fins: under 1 mV at 1 uA, off in power-down

* LOWER CLAMP
Nltail ltail vbn vss vss nmos_lvt l=40n nfin=4 asej={4*ad} adej={4*ad} psej={4*pd} pdej={4*pd} $ 4 fins: 10 uA from vbn
Nlin lo vc ltail vss nmos_slvt l=40n nfin=4 asej={4*ad} adej={4*ad} psej={4*pd} pdej={4*pd} $ 4 fins: matched pair, trips at lref
Nlref lb lref ltail vss nmos_slvt l=40n nfin=4 asej={4*ad} adej={4*ad} psej={4*pd} pdej={4*pd} $ 4 fins: matches Nlin
Nllb lb lb vdd vdd pmos_lvt l=40n nfin=2 asej={2*ad} adej={2*ad} psej={2*pd} pdej={2*pd} $ 2 fins: mirror diode
Nllo lo lb vdd vdd pmos_lvt l=40n nfin=2 asej={2*ad} adej={2*ad} psej={2*pd} pdej={2*pd} $ 2 fins: mirror output
Nlsrc lsrc lb vdd vdd pmos_lvt l=40n nfin=1 asej={1*ad} adej={1*ad} psej={1*pd} pdej={1*pd} $ 1 fin: 2 to 2.5 uA once tripped
Nlsw vc lo lsrc vss nmos_slvt l=40n nfin=1 asej={1*ad} adej={1*ad} psej={1*pd} pdej={1*pd} $ 1 fin slvt: gate sits below vc in the window, so it leaks little

* UPPER CLAMP
Nutail utail vbn vss vss nmos_lvt l=40n nfin=4 asej={4*ad} adej={4*ad} psej={4*pd} pdej={4*pd} $ 4 fins: 10 uA from vbn
Nuin udiode vc utail vss nmos_slvt l=40n nfin=4 asej={4*ad} adej={4*ad} psej={4*pd} pdej={4*pd} $ 4 fins: matched pair, trips at uref
Nuref uo uref utail vss nmos_slvt l=40n nfin=4 asej={4*ad} adej={4*ad} psej={4*pd} pdej={4*pd} $ 4 fins: matches Nuin
Nudio udiode udiode vdd vdd pmos_slvt l=40n nfin=4 asej={4*ad} adej={4*ad} psej={4*pd} pdej={4*pd} $ 4 fins slvt: low Vsg keeps the pair saturated at 0.665 V
Numir uo udiode vdd vdd pmos_slvt l=40n nfin=4 asej={4*ad} adej={4*ad} psej={4*pd} pdej={4*pd} $ 4 fins: copy of the vc side current
Nuinp uon uo vdd vdd pmos_lvt l=20n nfin=1 asej={1*ad} adej={1*ad} psej={1*pd} pdej={1*pd} $ 1 fin: sharpens the trip
Nuinn uon uo vss vss nmos_lvt l=20n nfin=1 asej={1*ad} adej={1*ad} psej={1*pd} pdej={1*pd} $ 1 fin: sharpens the trip
Nusw usnk uon vc vdd pmos_lvt l=40n nfin=1 asej={1*ad} adej={1*ad} psej={1*pd} pdej={1*pd} $ 1 fin: gate sits above vc in the window
Nusnk usnk vbn vss vss nmos_lvt l=40n nfin=1 asej={1*ad} adej={1*ad} psej={1*pd} pdej={1*pd} $ 1 fin: 2.5 uA clamp current

* WIRING
Cw_ref ref vss {0.15f*cscale*wscale}
Cw_dfoot dfoot vss {0.15f*cscale*wscale}
Cw_ftail ftail vss {0.15f*cscale*wscale}
Cw_fsw fsw vss {0.15f*cscale*wscale}
Cw_sd sd vss {0.15f*cscale*wscale}
Cw_fsk fsk vss {0.15f*cscale*wscale}
Cw_fd fd vss {0.15f*cscale*wscale}
Cw_fg fg vss {0.15f*cscale*wscale}
Cw_fo fo vss {0.15f*cscale*wscale}
Cw_uref uref vss {0.15f*cscale*wscale}
Cw_lref lref vss {0.15f*cscale*wscale}
Cw_cfoot cfoot vss {0.15f*cscale*wscale}
Cw_ltail ltail vss {0.15f*cscale*wscale}
Cw_lo lo vss {0.15f*cscale*wscale}
Cw_lb lb vss {0.15f*cscale*wscale}
Cw_lsrc lsrc vss {0.15f*cscale*wscale}
Cw_utail utail vss {0.15f*cscale*wscale}
Cw_udiode udiode vss {0.15f*cscale*wscale}
Cw_uo uo vss {0.15f*cscale*wscale}
Cw_uon uon vss {0.15f*cscale*wscale}
Cw_usnk usnk vss {0.15f*cscale*wscale}
.ends preset
