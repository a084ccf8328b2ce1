Tetvane charge pump and bias testbench
.include ../circuits/bias.sp
.include ../circuits/pump.sp
.param ad=7.3e-16 pd=5.4e-8
.option method=trap

* SUPPLY
Vdd vdd 0 {vdd}
Vss vss 0 0

* BIAS
Iibias vdd ibias 10u
Ven ensrc 0 {vdd}
Ren ensrc en 2k
Xbias ibias en vbn vbpcp vbncp vdd vss bias

* PFD OUTPUT DRIVERS
* Up and dn are both high for 40 ps every 4 ns, the lock pattern.
Vupin upin 0 dc {vdd} pulse({vdd} 0 1n 10p 10p 30p 4n)
Vupbin upbin 0 dc 0 pulse(0 {vdd} 1n 10p 10p 30p 4n)
Vdnin dnin 0 dc {vdd} pulse({vdd} 0 1n 10p 10p 30p 4n)
Vdnbin dnbin 0 dc 0 pulse(0 {vdd} 1n 10p 10p 30p 4n)
Nupdrvp up upin vdd vdd pmos_lvt l=20n nfin=2 asej={2*ad} adej={2*ad} psej={2*pd} pdej={2*pd} $ 2 fins: 15 ps edges into the 6-fin switch
Nupdrvn up upin vss vss nmos_lvt l=20n nfin=2 asej={2*ad} adej={2*ad} psej={2*pd} pdej={2*pd} $ 2 fins: 13 ps edges
Nupbdrvp upb upbin vdd vdd pmos_lvt l=20n nfin=2 asej={2*ad} adej={2*ad} psej={2*pd} pdej={2*pd} $ as Nupdrvp
Nupbdrvn upb upbin vss vss nmos_lvt l=20n nfin=2 asej={2*ad} adej={2*ad} psej={2*pd} pdej={2*pd} $ as Nupdrvn
Ndndrvp dn dnin vdd vdd pmos_lvt l=20n nfin=2 asej={2*ad} adej={2*ad} psej={2*pd} pdej={2*pd} $ as Nupdrvp
Ndndrvn dn dnin vss vss nmos_lvt l=20n nfin=2 asej={2*ad} adej={2*ad} psej={2*pd} pdej={2*pd} $ as Nupdrvn
Ndnbdrvp dnb dnbin vdd vdd pmos_lvt l=20n nfin=2 asej={2*ad} adej={2*ad} psej={2*pd} pdej={2*pd} $ as Nupdrvp
Ndnbdrvn dnb dnbin vss vss nmos_lvt l=20n nfin=2 asej={2*ad} adej={2*ad} psej={2*pd} pdej={2*pd} $ as Nupdrvn

* STATIC CONTROLS (code 14)
Vhold holdsrc 0 0
Rhold holdsrc hold 2k
Vicp0 icp0src 0 0
Ricp0 icp0src icp0 2k
Vicp1 icp1src 0 {vdd}
Ricp1 icp1src icp1 2k
Vicp2 icp2src 0 {vdd}
Ricp2 icp2src icp2 2k
Vicp3 icp3src 0 {vdd}
Ricp3 icp3src icp3 2k
Vicp4 icp4src 0 0
Ricp4 icp4src icp4 2k

* DEVICE UNDER TEST
Xpump up upb dn dnb hold icp0 icp1 icp2 icp3 icp4 vc vbn vbpcp vbncp vdd vss pump

* OTHER VBN USERS
* Gate load of the regulator and preset tails.
Nvbnload vss vbn vss vss nmos_lvt l=40n nfin=24 asej={24*ad} adej={24*ad} psej={24*pd} pdej={24*pd} $ 24 fins: the other tails, gate only

* LOOP FILTER AND VC FORCING
* Rforce is 1 ohm for the DC points and is raised to 10 Mohm for the
* transient, where the filter alone holds VC.
Vvc vcset 0 0.4
Rforce vcset vc 1
C2 vc 0 {8p*cscale}
Rfilt vc vc1 {750*rscale}
C1 vc1 0 {190p*cscale}

* PORT WIRE LOADS
Cw_ibias ibias 0 {1f*cscale*wscale}
Cw_en en 0 {1f*cscale*wscale}
Cw_vbn vbn 0 {1f*cscale*wscale}
Cw_vbpcp vbpcp 0 {1f*cscale*wscale}
Cw_vbncp vbncp 0 {1f*cscale*wscale}
Cw_up up 0 {1f*cscale*wscale}
Cw_upb upb 0 {1f*cscale*wscale}
Cw_dn dn 0 {1f*cscale*wscale}
Cw_dnb dnb 0 {1f*cscale*wscale}
Cw_hold hold 0 {1f*cscale*wscale}
Cw_icp0 icp0 0 {1f*cscale*wscale}
Cw_icp1 icp1 0 {1f*cscale*wscale}
Cw_icp2 icp2 0 {1f*cscale*wscale}
Cw_icp3 icp3 0 {1f*cscale*wscale}
Cw_icp4 icp4 0 {1f*cscale*wscale}
Cw_vc vc 0 {1f*cscale*wscale}

.control
set noaskquit
op
let supply = v(vdd)
set high = "$&supply"
* IBIAS is drawn from vdd as well
let current = -1e6*i(vdd) - 10
set supply_ua = "$&current"

* DC POINTS
* Up alone, then dn alone into vc, with the other side in the buffer.
foreach level 0.30 0.40 0.50
  alter vvc dc = $level
  alter vupin dc = 0
  alter vupbin dc = $high
  alter vdnin dc = $high
  alter vdnbin dc = 0
  op
  let current = i(vvc)
  set iup = "$&current"
  alter vupin dc = $high
  alter vupbin dc = 0
  alter vdnin dc = 0
  alter vdnbin dc = $high
  op
  let current = -i(vvc)
  set idn = "$&current"
  alter vdnin dc = $high
  alter vdnbin dc = 0
  op
  let offset = 1e3*(v(xpump.vbuf) - v(vc))
  set offset_$level = "$&offset"
  let mismatch = 100*($iup - $idn)/(($iup + $idn)/2)
  set mismatch_$level = "$&mismatch"
  set iup_$level = $iup
  set idn_$level = $idn
end

* HOLD LEAKAGE AT 0.40 V
* Hold must win over every up and dn state, so all four are tried.
alter vvc dc = 0.40
alter vhold dc = $high
foreach state 00 01 10 11
  if $state = 00
    alter vupin dc = $high
    alter vupbin dc = 0
    alter vdnin dc = $high
    alter vdnbin dc = 0
  end
  if $state = 01
    alter vdnin dc = 0
    alter vdnbin dc = $high
  end
  if $state = 10
    alter vupin dc = 0
    alter vupbin dc = $high
    alter vdnin dc = $high
    alter vdnbin dc = 0
  end
  if $state = 11
    alter vdnin dc = 0
    alter vdnbin dc = $high
  end
  op
  let leak = 1e9*i(vvc)
  set leak_$state = "$&leak"
end
alter vhold dc = 0
alter vupin dc = $high
alter vupbin dc = 0
alter vdnin dc = $high
alter vdnbin dc = 0

* LOCK PATTERN ON THE FILTER
alter rforce = 10meg
tran 1p 21n 0 2p
meas tran vc_pp pp v(vc) from=16.5n to=20.5n
let tend = 1e9*time[length(time)-1]

* FIGURES
let offset = $offset_0.30
if abs($offset_0.40) > abs(offset)
  let offset = $offset_0.40
end
if abs($offset_0.50) > abs(offset)
  let offset = $offset_0.50
end
let leak = $leak_00
if abs($leak_01) > abs(leak)
  let leak = $leak_01
end
if abs($leak_10) > abs(leak)
  let leak = $leak_10
end
if abs($leak_11) > abs(leak)
  let leak = $leak_11
end
let iup = 1e6*$iup_0.40
let idn = 1e6*$idn_0.40
let ripple = 1e6*vc_pp
echo "mismatch_030_pct = $mismatch_0.30"
echo "mismatch_040_pct = $mismatch_0.40"
echo "mismatch_050_pct = $mismatch_0.50"
echo "iup_040_ua = $&iup"
echo "idn_040_ua = $&idn"
echo "leak_hold_na = $&leak"
echo "buffer_offset_mv = $&offset"
echo "vc_ripple_uv = $&ripple"
echo "supply_ua = $supply_ua"
echo "tran_end_ns = $&tend"
.endc
.end
