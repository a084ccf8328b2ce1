preset and clamp testbench
.include ../circuits/preset.sp
.param ad=7.3e-16 pd=5.4e-8

* SUPPLIES AND BIAS
* Vblock feeds only the preset block, so its current is the block's own.
Vdd vdd 0 {vdd}
Vblock vddblk 0 {vdd}
Ibias vdd vbn 10u
Nbias vbn vbn 0 0 nmos_lvt l=40n nfin=4 asej={4*ad} adej={4*ad} psej={4*pd} pdej={4*pd} $ 4 fins: bias block diode

* PRESET DRIVER
Vpreb preb_in 0 pwl(0 {vdd} 5n {vdd} 5.015n 0 305n 0 305.015n {vdd})
Ndrvp pre preb_in vdd vdd pmos_lvt l=20n nfin=2 asej={2*ad} adej={2*ad} psej={2*pd} pdej={2*pd} $ 2 fins: sequencer gate
Ndrvn pre preb_in 0 0 nmos_lvt l=20n nfin=2 asej={2*ad} adej={2*ad} psej={2*pd} pdej={2*pd} $ 2 fins: sequencer gate

* DEVICE UNDER TEST
Xpreset pre vc vc1 vbn vddblk 0 preset

* LOOP FILTER
Rf vc vc1 {375*rscale}
C1 vc1 0 {380p*cscale}
C2 vc 0 {16p*cscale}

* WIRES BETWEEN BLOCKS
Cw_pre pre 0 {1f*cscale*wscale}
Cw_vc vc 0 {1f*cscale*wscale}
Cw_vc1 vc1 0 {1f*cscale*wscale}
Cw_vbn vbn 0 {1f*cscale*wscale}

* HOLD AND FORCE
* Rhold is open during the transient and the forced-current checks.
Vhold hold 0 0.375
Rhold hold vc 1e15
Iforce 0 vc 0

.ic v(vc)=0 v(vc1)=0
* On some sizings trap stopped with a timestep error at vbn as the lower clamp
* tripped during the preset. The tighter reltol and a 0.2 ns step limit keep
* the run clear of it (the 1 ns limit failed at ss, -40 C).
.options method=trap reltol=1e-4

.control
set noaskquit

* PRESET FROM ZERO
tran 0.1n 330n 0 0.2n
meas tran vc1_final find v(vc1) at=300n
let v63 = 0.63*vc1_final
let error = abs(v(vc1)-vc1_final)
meas tran t63 when v(vc1)=v63 cross=1
meas tran tset when error=0.005 cross=last
meas tran iblock_on avg i(Vblock) from=250n to=300n
meas tran vc_before find v(vc) at=304n
meas tran vc_after find v(vc) at=330n
let tau_ns = (t63-5.015e-9)*1e9
let settle_ns = (tset-5.015e-9)*1e9
let vc1_preset_v = vc1_final
let idd_pre_ua = -iblock_on*1e6
let release_step_mv = (vc_after-vc_before)*1000
echo "tau_ns = $&tau_ns"
echo "settle_ns = $&settle_ns"
echo "vc1_preset_v = $&vc1_preset_v"
echo "release_step_mv = $&release_step_mv"
echo "idd_pre_ua = $&idd_pre_ua"

* CURRENT INTO VC WITH PRE LOW
* Positive values flow from the block into the filter.
alter Rhold resistance=1
set leak = 0
foreach level 0.27 0.28 0.29 0.30 0.375 0.45 0.46 0.47 0.48
  alter Vhold dc=$level
  op
  let current_na = i(Vhold)*1e9
  echo "clamp current at $level V: $&current_na nA"
  if $level >= 0.30
    if $level <= 0.45
      if abs(current_na) > abs($leak)
        set leak = "$&current_na"
      end
    end
  end
  if $level = 0.375
    let idd_off_ua = -i(Vblock)*1e6
    echo "idd_off_ua = $&idd_off_ua"
  end
end
echo "leak_na = $leak"

* CLAMP LEVELS UNDER FORCED CURRENT
alter Rhold resistance=1e15
alter Iforce dc=10n
op
let vc_high_v = v(vc)
echo "vc_high_v = $&vc_high_v"
alter Iforce dc=-10n
op
let vc_low_v = v(vc)
echo "vc_low_v = $&vc_low_v"
let clamp_low_margin_mv = 1000*vc_low_v
echo "clamp_low_margin_mv = $&clamp_low_margin_mv"
alter Iforce dc=10n
op
let clamp_high_margin_mv = 1000*(v(vdd) - v(vc))
echo "clamp_high_margin_mv = $&clamp_high_margin_mv"
.endc
.end
