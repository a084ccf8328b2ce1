Tetvane pump current into VC at DC, for one state of up, down and hold
.include header.spice
.include cells.spice
.include stimulus.spice

* SUPPLY AND BIAS
Vdd vdd 0 {vdd}
Ibias vdd ibias 10u
Ven en 0 {vdd}
xbias ibias en vbn vbpcp vbncp vdd 0 bias

* DETECTOR OUTPUTS
* Static levels through inverters of the detector's output size.
Vupin upin 0 {(1 - up) * vdd}
Vupbin upbin 0 {up * vdd}
Vdnin dnin 0 {(1 - dn) * vdd}
Vdnbin dnbin 0 {dn * vdd}
Nupdrvp up upin vdd vdd pmos_lvt l=20n nfin=2 $ as the detector's up driver
Nupdrvn up upin 0 0 nmos_lvt l=20n nfin=2 $ as the detector's up driver
Nupbdrvp upb upbin vdd vdd pmos_lvt l=20n nfin=4 $ as the detector's upb driver
Nupbdrvn upb upbin 0 0 nmos_lvt l=20n nfin=4 $ as the detector's upb driver
Ndndrvp dn dnin vdd vdd pmos_lvt l=20n nfin=2 $ as the detector's dn driver
Ndndrvn dn dnin 0 0 nmos_lvt l=20n nfin=2 $ as the detector's dn driver
Ndnbdrvp dnb dnbin vdd vdd pmos_lvt l=20n nfin=4 $ as the detector's dnb driver
Ndnbdrvn dnb dnbin 0 0 nmos_lvt l=20n nfin=4 $ as the detector's dnb driver

* CONTROLS
Vhold holdsource 0 {hold * vdd}
Rhold holdsource hold 1k
Vicp0 icp0source 0 {icp0 * vdd}
Ricp0 icp0source icp0 1k
Vicp1 icp1source 0 {icp1 * vdd}
Ricp1 icp1source icp1 1k
Vicp2 icp2source 0 {icp2 * vdd}
Ricp2 icp2source icp2 1k
Vicp3 icp3source 0 {icp3 * vdd}
Ricp3 icp3source icp3 1k
Vicp4 icp4source 0 {icp4 * vdd}
Ricp4 icp4source icp4 1k

* DEVICE UNDER TEST
* The sweep is set in the stimulus. i(vvc) is the current that the pump drives
* into VC.
xpump up upb dn dnb hold icp0 icp1 icp2 icp3 icp4 vc vbn vbpcp vbncp vdd 0 pump
Vvc vc 0 0.4

* WIRES BETWEEN BLOCKS
Cw_ibias ibias 0 {1f*cscale*wscale}
Cw_vbn vbn 0 {1f*cscale*wscale}
Cw_vbpcp vbpcp 0 {1f*cscale*wscale}
Cw_vbncp vbncp 0 {1f*cscale*wscale}
Cw_up up 0 {1f*cscale*wscale}
Cw_upb upb 0 {1f*cscale*wscale}
Cw_dn dn 0 {1f*cscale*wscale}
Cw_dnb dnb 0 {1f*cscale*wscale}
Cw_vc vc 0 {1f*cscale*wscale}

* The bias loop needs more than the default 50 iterations at some sweep points
* in hold: 200 at ff_cold and 500 at ss, -40 C, 0.665 V. The limit changes no
* converged value.
.options itl2=500

.control
run
set wr_singlescale
set wr_vecnames
option numdgt=12
wrdata wave.txt i(vvc)
.endc
.end
