Tetvane regulator bench: input noise, loop gain and drop-out with the ring as load
.include ../circuits/bias.sp
.include ../circuits/regulator.sp
* The ring comes from the cell netlist only. Including circuits/ring.sp here
* would define its stage and bank subcircuits a second time.
.param ad=7.3e-16 pd=5.4e-8
.option method=trap

* SUPPLIES AND BIAS
* Vsupply feeds only the regulator, so its current is the ring plus the OTA.
* It ramps down at 20 mV/ns from 20 ns for the drop-out.
Vdd vdd 0 {vdd}
Vsupply vddreg 0 pwl(0 {vdd} 20n {vdd} {20n+(vdd-0.5)/2e7} 0.5)
Iibias vdd ibias 10u
Ven en 0 {vdd}
Xbias ibias en vbn vbpcp vbncp vdd 0 bias

* CONTROL VOLTAGE
* Lower clamp, bottom, middle and top of the window, 4 ns each after 6 ns of
* start-up.
Vc vc 0 dc 0.375 ac 1 pwl(0 0.28 6n 0.28 6.02n 0.30 10n 0.30 10.02n 0.375 14n 0.375 14.02n 0.45)

* REGULATOR AND RING
* Band 7 runs the levels, since it gives the most cycles in each average. The
* ring's current hardly depends on the band, but band 0 draws a few percent
* more, so it takes over at 18 ns for the drop-out. Rring and Vring carry the
* ring's supply, and Rring opens it for the small-signal runs.
Xregulator vc vreg en vbn vddreg 0 regulator
Rring vreg vring_a 1m
Vring vring_a vring 0
Vband0 band0 0 pwl(0 {vdd} 18n {vdd} 18.02n 0)
Vband1 band1 0 pwl(0 {vdd} 18n {vdd} 18.02n 0)
Vband2 band2 0 pwl(0 {vdd} 18n {vdd} 18.02n 0)
Xring vring r0 r1 r2 r3 r4 r5 r6 r7 band0 band1 band2 vdd 0 ring

* RING EQUIVALENT
* Open during the transient. Each small-signal run sets it to the ring's
* slope and current at that level.
Rload vreg load_x 1e12
Vload load_x 0 0

* WIRES BETWEEN BLOCKS
Cw_vc vc 0 {1f*cscale*wscale}
Cw_vreg vreg 0 {1f*cscale*wscale}
Cw_vbn vbn 0 {1f*cscale*wscale}
Cw_en en 0 {1f*cscale*wscale}
Cw_r0 r0 0 {1f*cscale*wscale}
Cw_r1 r1 0 {1f*cscale*wscale}
Cw_r2 r2 0 {1f*cscale*wscale}
Cw_r3 r3 0 {1f*cscale*wscale}
Cw_r4 r4 0 {1f*cscale*wscale}
Cw_r5 r5 0 {1f*cscale*wscale}
Cw_r6 r6 0 {1f*cscale*wscale}
Cw_r7 r7 0 {1f*cscale*wscale}

.ic v(r0)=0 v(r4)=0.28 v(r1)=0 v(r5)=0.28

.control
set noaskquit
tran 2p 32n 0 2p
meas tran end_vreg find v(vreg) at=32n
let tran_end_ns = time[length(time)-1]*1e9+end_vreg*0
echo "tran_end_ns = $&tran_end_ns"

* LEVELS
* Each level is averaged over its last 2 ns.
compose levels values 0.28 0.30 0.375 0.45
let vreg_level = levels*0
let iring_level = levels*0
let index = 0
while index < 4
  let t_end = 6n+4n*index
  let t_start = t_end-2n
  meas tran level_v avg v(vreg) from=$&t_start to=$&t_end
  meas tran level_i avg i(Vring) from=$&t_start to=$&t_end
  let vreg_level[index] = level_v
  let iring_level[index] = level_i
  let index = index+1
end
meas tran isupply avg i(Vsupply) from=16n to=18n
let offset_mv = (vreg_level-levels)*1000
let offset_028_mv = offset_mv[0]
let offset_030_mv = offset_mv[1]
let offset_0375_mv = offset_mv[2]
let offset_045_mv = offset_mv[3]
let iring_045_ma = iring_level[3]*1000
let ota_045_ua = (-isupply-iring_level[3])*1e6
echo "offset_028_mv = $&offset_028_mv"
echo "offset_030_mv = $&offset_030_mv"
echo "offset_0375_mv = $&offset_0375_mv"
echo "offset_045_mv = $&offset_045_mv"
echo "iring_045_ma = $&iring_045_ma"
echo "ota_045_ua = $&ota_045_ua"

* DROP-OUT
* VC stays at 0.45 V while the regulator's supply ramps down. Drop-out is the
* supply minus VREG where VREG first averages 10 mV below its level at the
* full supply, over 0.5 ns windows. If it never does, the end of the ramp
* gives a bound.
meas tran vreg_full avg v(vreg) from=19n to=20n
let vreg_target = vreg_full-0.010
let ramp_end = 20n+(v(vdd)[0]-0.5)/2e7
let dropout_mv = 0
let dropout_found = 0
let supply_before = v(vdd)[0]
let vreg_before = vreg_full
let t_window = 20n
while t_window < ramp_end-0.5n
  let t_next = t_window+0.5n
  meas tran window_v avg v(vreg) from=$&t_window to=$&t_next
  meas tran window_s avg v(vddreg) from=$&t_window to=$&t_next
  if dropout_found = 0
    if window_v < vreg_target
      let fraction = (vreg_before-vreg_target)/(vreg_before-window_v)
      let supply_cross = supply_before+fraction*(window_s-supply_before)
      let dropout_mv = (supply_cross-vreg_target)*1000
      let dropout_found = 1
    end
  end
  let supply_before = window_s
  let vreg_before = window_v
  let t_window = t_next
end
if dropout_found = 0
  let dropout_mv = (supply_before-vreg_before)*1000
end
echo "dropout_mv = $&dropout_mv"
echo "dropout_found = $&dropout_found"

* LOOP GAIN AND NOISE
* The ring is swapped for a resistor with its slope and current at each level.
* With unity feedback the loop gain is H/(1-H), where H is the closed-loop gain
* from VC to VREG. KLU gives no .noise output, so the small-signal runs use the
* sparse solver.
option sparse
alter Rring resistance=1e12
let margin_level = levels*0
let bandwidth_level = levels*0
let noise_level = levels*0
let index = 0
while index < 4
  setplot tran1
  let below = index-1
  let above = index+1
  if index = 0
    let below = 0
  end
  if index = 3
    let above = 3
  end
  let slope = (iring_level[above]-iring_level[below])/(vreg_level[above]-vreg_level[below])
  let r_ring = 1/slope
  let v_zero = vreg_level[index]-iring_level[index]*r_ring
  let vc_level = levels[index]
  alter Rload resistance=$&r_ring
  alter Vload dc=$&v_zero
  alter Vc dc=$&vc_level
  ac dec 40 1e6 1e11
  let loop = v(vreg)/(1-v(vreg))
  let loop_db = db(loop)
  let loop_phase = 180/pi*cph(loop)
  meas ac f_unity when loop_db=0
  meas ac phase_unity find loop_phase at=f_unity
  meas ac f_3db when vdb(vreg)=-3.0103
  let margin = 180+phase_unity
  let bandwidth = f_3db/1e6
  set margin_now = "$&margin"
  set bandwidth_now = "$&bandwidth"
  noise v(vreg) Vc dec 20 1e6 125e6
  setplot previous
  let density = maximum(inoise_spectrum)*1e9
  set noise_now = "$&density"
  setplot tran1
  let margin_level[index] = $margin_now
  let bandwidth_level[index] = $bandwidth_now
  let noise_level[index] = $noise_now
  echo "level $&vc_level: ring $&r_ring ohm, margin $margin_now deg, bandwidth $bandwidth_now MHz, noise $noise_now nV/rtHz"
  let index = index+1
end
let phase_margin_deg = minimum(margin_level)
let bandwidth_mhz = minimum(bandwidth_level)
let input_noise_nv = maximum(noise_level)
let noise_030_nv = noise_level[1]
let noise_0375_nv = noise_level[2]
let noise_045_nv = noise_level[3]
echo "phase_margin_deg = $&phase_margin_deg"
echo "bandwidth_mhz = $&bandwidth_mhz"
echo "input_noise_nv = $&input_noise_nv"
echo "noise_030_nv = $&noise_030_nv"
echo "noise_0375_nv = $&noise_0375_nv"
echo "noise_045_nv = $&noise_045_nv"
.endc
.end
