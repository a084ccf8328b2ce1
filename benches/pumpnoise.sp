Tetvane pump noise bench: output noise current into VC with the up or the down side switched to it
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
* VC is held at the lock voltage, and the H source turns the noise current
* into VC into a voltage for .noise.
xpump up upb dn dnb hold icp0 icp1 icp2 icp3 icp4 vc vbn vbpcp vbncp vdd 0 pump
Vvc vc 0 dc {vlevel} ac 1
Hsense sense 0 Vvc 1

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

* At ff_cold the bias loop needs more than the default 50 iterations at some
* points; the limit changes no converged value.
.options itl2=200

* KLU gives no .noise output, so the sparse solver runs it.
.control
option sparse
set filetype=ascii
noise v(sense) Vvc dec 10 1e3 1e11
setplot previous
write noise.raw
.endc
.end
