Tetvane charge pump and bias testbench
.include ../circuits/bias.sp
.include ../circuits/pump.sp
.param ad=7.3e-16 pd=5.4e-8
.option method=trap
* With the IBIAS switch in triode, the first hold operating point after the code
* runs needs more than the default 100 iterations at -40 C; the limit changes no
* converged value.
.options itl1=500

* SUPPLY
Vdd vdd 0 {vdd}
Vss vss 0 0

* BIAS
Iibias vdd ibias 10u
Ven ensrc 0 {vdd}
Ren ensrc en 2k
Xbias ibias en vbn vbpcp vbncp vdd vss bias

* PFD OUTPUT DRIVERS
* Up and dn are both high for about 15 ps every 4 ns, the lock pattern.
Vupin upin 0 dc {vdd} pulse({vdd} 0 1n 10p 10p 5p 4n)
Vupbin upbin 0 dc 0 pulse(0 {vdd} 1n 10p 10p 5p 4n)
Vdnin dnin 0 dc {vdd} pulse({vdd} 0 1n 10p 10p 5p 4n)
Vdnbin dnbin 0 dc 0 pulse(0 {vdd} 1n 10p 10p 5p 4n)
Nupdrvp up upin vdd vdd pmos_lvt l=20n nfin=3 asej={3*ad} adej={3*ad} psej={3*pd} pdej={3*pd} $ 3 fins: as the detector's up driver
Nupdrvn up upin vss vss nmos_lvt l=20n nfin=3 asej={3*ad} adej={3*ad} psej={3*pd} pdej={3*pd} $ 3 fins: as the detector's up driver
Nupbdrvp upb upbin vdd vdd pmos_lvt l=20n nfin=6 asej={6*ad} adej={6*ad} psej={6*pd} pdej={6*pd} $ 6 fins: as the detector's upb driver
Nupbdrvn upb upbin vss vss nmos_lvt l=20n nfin=6 asej={6*ad} adej={6*ad} psej={6*pd} pdej={6*pd} $ 6 fins: as the detector's upb driver
Ndndrvp dn dnin vdd vdd pmos_lvt l=20n nfin=3 asej={3*ad} adej={3*ad} psej={3*pd} pdej={3*pd} $ as Nupdrvp
Ndndrvn dn dnin vss vss nmos_lvt l=20n nfin=3 asej={3*ad} adej={3*ad} psej={3*pd} pdej={3*pd} $ as Nupdrvn
Ndnbdrvp dnb dnbin vdd vdd pmos_lvt l=20n nfin=6 asej={6*ad} adej={6*ad} psej={6*pd} pdej={6*pd} $ as Nupbdrvp
Ndnbdrvn dnb dnbin vss vss nmos_lvt l=20n nfin=6 asej={6*ad} adej={6*ad} psej={6*pd} pdej={6*pd} $ as Nupbdrvn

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
* Gate load of the regulator and preset tails. The drain goes to vdd, as a tail's
* drain sits on its own circuit: with drain, source and bulk all on vss the
* device's internal nodes left the matrix singular, and the hold operating
* points did not converge at ss, -40 C.
Nvbnload vdd vbn vss vss nmos_lvt l=40n nfin=24 asej={24*ad} adej={24*ad} psej={24*pd} pdej={24*pd} $ 24 fins: the other tails

* LOOP FILTER AND VC FORCING
* Rforce is 1 ohm for the DC points and is raised to 10 Mohm for the
* transient, where the filter alone holds VC.
Vvc vcset 0 0.375
Rforce vcset vc 1
C2 vc 0 {16p*cscale}
Rfilt vc vc1 {375*rscale}
C1 vc1 0 {380p*cscale}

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

* IBIAS PIN
* Ibias is ideal here, so the pin shows how much room a PMOS source would need.
let headroom = 1000*(v(vdd) - v(ibias))
echo "ibias_headroom_mv = $&headroom"

* CODE 14 AND THE ENDS OF THE TABLE'S RANGE
* Up alone, then dn alone into vc, with the other side in the buffer. The
* gm/I figure is the largest over the sources and sinks that are on, the
* replica leg included. Codes 6 and 20 are the lowest and highest that the
* pump code table may use, and each code's bits are listed from bit 0.
set codes = ( 14 20 6 )
set names = ( "" _top _bottom )
set bits14 = ( 0 1 1 1 0 )
set bits20 = ( 0 0 1 0 1 )
set bits6 = ( 0 1 1 0 0 )
set levels = ( 0.30 0.375 0.45 )
set labels = ( _030 _0375 _045 )
set gmimax = 0
set c = 1
foreach code $codes
  set name = "$names[$c]"
  if $code = 14
    set bits = ( $bits14 )
  end
  if $code = 20
    set bits = ( $bits20 )
  end
  if $code = 6
    set bits = ( $bits6 )
  end
  set n = 1
  foreach bit 0 1 2 3 4
    let level = $high*$bits[$n]
    alter vicp{$bit} dc = $&level
    let next = $n + 1
    set n = $&next
  end
  set k = 1
  foreach level $levels
    set label = "$labels[$k]"
    alter vvc dc = $level
    alter vupin dc = 0
    alter vupbin dc = $high
    alter vdnin dc = $high
    alter vdnbin dc = 0
    op
    let iup = i(vvc)
    let gmi = 0
    set n = 1
    foreach bit 0 1 2 3 4
      if $bits[$n] = 1
        let gmi = max(gmi, abs(@n.xpump.nsrc{$bit}[gm]/@n.xpump.nsrc{$bit}[ids]))
        let gmi = max(gmi, abs(@n.xpump.nrepsrc{$bit}[gm]/@n.xpump.nrepsrc{$bit}[ids]))
        let gmi = max(gmi, abs(@n.xpump.nsnk{$bit}[gm]/@n.xpump.nsnk{$bit}[ids]))
        let gmi = max(gmi, abs(@n.xpump.nrepsnk{$bit}[gm]/@n.xpump.nrepsnk{$bit}[ids]))
      end
      let next = $n + 1
      set n = $&next
    end
    set iup = "$&iup"
    set gmi = "$&gmi"
    if $gmi > $gmimax
      set gmimax = $gmi
    end
    alter vupin dc = $high
    alter vupbin dc = 0
    alter vdnin dc = 0
    alter vdnbin dc = $high
    op
    let idn = -i(vvc)
    set idn = "$&idn"
    alter vdnin dc = $high
    alter vdnbin dc = 0
    op
    let offset = 1e3*(v(xpump.vbuf) - v(vc))
    let mismatch = 100*($iup - $idn)/(($iup + $idn)/2)
    let iup = 1e6*$iup
    let idn = 1e6*$idn
    echo "mismatch{$name}{$label}_pct = $&mismatch"
    echo "iup{$name}{$label}_ua = $&iup"
    echo "idn{$name}{$label}_ua = $&idn"
    echo "buffer_offset{$name}{$label}_mv = $&offset"
    echo "gm_over_i{$name}{$label} = $gmi"
    let next = $k + 1
    set k = $&next
  end
  let next = $c + 1
  set c = $&next
end

* HOLD LEAKAGE
* Hold must win over every up and dn state, so all four are tried at each level.
alter vicp0 dc = 0
alter vicp1 dc = $high
alter vicp2 dc = $high
alter vicp3 dc = $high
alter vicp4 dc = 0
alter vhold dc = $high
set leak = 0
foreach level $levels
  alter vvc dc = $level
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
    let current = 1e9*i(vvc)
    if abs(current) > abs($leak)
      set leak = "$&current"
    end
  end
end
alter vhold dc = 0
alter vupin dc = $high
alter vupbin dc = 0
alter vdnin dc = $high
alter vdnbin dc = 0
alter vvc dc = 0.375

* LOCK PATTERN ON THE FILTER
alter rforce = 10meg
tran 1p 13n 0 1p
meas tran vc_pp pp v(vc) from=8.5n to=12.5n
let tend = 1e9*time[length(time)-1]

* FIGURES
let ripple = 1e6*vc_pp
echo "gm_over_i_max = $gmimax"
echo "leak_hold_na = $leak"
echo "vc_ripple_uv = $&ripple"
echo "supply_ua = $supply_ua"
echo "tran_end_ns = $&tend"
.endc
.end
