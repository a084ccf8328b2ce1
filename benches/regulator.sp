ring regulator testbench
.include /opt/pdk/asap7/models/ngspice/7nm_TT.pm
.include ../circuits/regulator.sp
.include ../circuits/ring.sp
.temp 25
.param vdd=0.7 rscale=1 cscale=1 wscale=1
.param ad=7.3e-16 pd=5.4e-8

* SUPPLIES AND BIAS
* Vblock feeds only the regulator, so its current is the ring plus the OTA.
Vdd vdd 0 {vdd}
Vblock vddblk 0 {vdd}
Ibias vdd vbn 10u
Nbias vbn vbn 0 0 nmos_lvt l=40n nfin=4 asej={4*ad} adej={4*ad} psej={4*pd} pdej={4*pd} $ 4 fins: bias block diode

* ENABLE DRIVER
Venb enb_in 0 pwl(0 0 80n 0 80.015n {vdd})
Ndrvp en enb_in vdd vdd pmos_lvt l=20n nfin=2 asej={2*ad} adej={2*ad} psej={2*pd} pdej={2*pd} $ 2 fins: sequencer gate
Ndrvn en enb_in 0 0 nmos_lvt l=20n nfin=2 asej={2*ad} adej={2*ad} psej={2*pd} pdej={2*pd} $ 2 fins: sequencer gate

* CONTROL VOLTAGE
* A 10 mV step at 6 ns, then a staircase held 6 ns per level.
Vc vc 0 dc 0.4 ac 1 pwl(0 0.40 6n 0.40 6.02n 0.41 14n 0.41 14.02n 0.28 20n 0.28 20.02n 0.30 26n 0.30 26.02n 0.38
+ 32n 0.38 32.02n 0.40 38n 0.40 38.02n 0.42 44n 0.42 44.02n 0.50 50n 0.50 50.02n 0.52 56n 0.52 56.02n 0.55
+ 62n 0.55 62.02n 0.58 68n 0.58 68.02n 0.61 74n 0.61 74.02n 0.64)

* DEVICE UNDER TEST AND RING
Xregulator vc vreg en vbn vddblk 0 regulator
Vband0 band0 0 {vdd}
Vband1 band1 0 0
Vband2 band2 0 0
Rring vreg vring_a 1m
Vring vring_a vring 0
Xring vring r0 r1 r2 r3 r4 r5 r6 r7 band0 band1 band2 vdd 0 ring

* RING EQUIVALENT FOR AC
* Open during the transient. The control script sets it from the staircase.
Rload vreg load_x 1e12
Vload load_x 0 0

* WIRES BETWEEN BLOCKS
Cw_vc vc 0 {1f*cscale*wscale}
Cw_vreg vreg 0 {1f*cscale*wscale}
Cw_en en 0 {1f*cscale*wscale}
Cw_vbn vbn 0 {1f*cscale*wscale}
Cw_r0 r0 0 {1f*cscale*wscale}
Cw_r1 r1 0 {1f*cscale*wscale}
Cw_r2 r2 0 {1f*cscale*wscale}
Cw_r3 r3 0 {1f*cscale*wscale}
Cw_r4 r4 0 {1f*cscale*wscale}
Cw_r5 r5 0 {1f*cscale*wscale}
Cw_r6 r6 0 {1f*cscale*wscale}
Cw_r7 r7 0 {1f*cscale*wscale}

* RIPPLE FILTER FOR THE STEP
* Two poles near 2 GHz remove the ripple at eight times the ring frequency.
Ebuf vreg_buf 0 vreg 0 1
Rsm1 vreg_buf sm1 1k
Csm1 sm1 0 80f
Rsm2 sm1 vreg_smooth 1k
Csm2 vreg_smooth 0 80f

.ic v(r0)=0 v(r4)=0.4 v(r1)=0 v(r5)=0.4
.options method=trap

.control
set noaskquit
tran 1p 92n 0 2p

* STEP RESPONSE
meas tran step_v0 avg v(vreg_smooth) from=4n to=6n
meas tran step_v1 avg v(vreg_smooth) from=12n to=14n
meas tran step_peak max v(vreg_smooth) from=6n to=14n
let step_lo = step_v0+0.1*(step_v1-step_v0)
let step_hi = step_v0+0.9*(step_v1-step_v0)
meas tran step_t10 when v(vreg_smooth)=step_lo rise=1 from=6n
meas tran step_t90 when v(vreg_smooth)=step_hi rise=1 from=6n
let step_bw_mhz = 0.35/(step_t90-step_t10)/1e6
let step_overshoot_pct = 100*(step_peak-step_v1)/(step_v1-step_v0)
echo "step_bw_mhz = $&step_bw_mhz"
echo "step_overshoot_pct = $&step_overshoot_pct"

* STAIRCASE
* Each level is averaged over its last 2 ns.
compose levels values 0.28 0.30 0.38 0.40 0.42 0.50 0.52 0.55 0.58 0.61 0.64
let vreg_level = levels*0
let iring_level = levels*0
let index = 0
while index < 11
  let t_end = 20n+6n*index
  let t_start = t_end-2n
  meas tran level_v avg v(vreg) from=$&t_start to=$&t_end
  meas tran level_i avg i(Vring) from=$&t_start to=$&t_end
  let vreg_level[index] = level_v
  let iring_level[index] = level_i
  let index = index+1
end
let offset_level = (vreg_level-levels)*1000
let offset_028_mv = offset_level[0]
let offset_030_mv = offset_level[1]
let offset_040_mv = offset_level[3]
let offset_050_mv = offset_level[5]
let offset_052_mv = offset_level[6]
let iring_040_ma = iring_level[3]*1000
let iring_052_ma = iring_level[6]*1000
let vdd_value = v(vdd)[0]
meas tran iblock avg i(Vblock) from=36n to=38n
let power_040_mw = -iblock*vdd_value*1000
echo "offset_028_mv = $&offset_028_mv"
echo "offset_030_mv = $&offset_030_mv"
echo "offset_040_mv = $&offset_040_mv"
echo "offset_050_mv = $&offset_050_mv"
echo "offset_052_mv = $&offset_052_mv"
echo "iring_040_ma = $&iring_040_ma"
echo "iring_052_ma = $&iring_052_ma"
echo "power_040_mw = $&power_040_mw"

* DROP-OUT
* Drop-out is VDD minus VREG where VREG falls 10 mV below its tracking at
* 0.40 V. If it still tracks at the last level, that level gives a bound.
let dropout_mv = (vdd_value-vreg_level[10])*1000
let dropout_found = 0
let index = 5
while index < 11
  let error_now = offset_040_mv-offset_level[index]
  if error_now > 10
    if dropout_found = 0
      let error_before = offset_040_mv-offset_level[index-1]
      let fraction = (10-error_before)/(error_now-error_before)
      let vreg_cross = vreg_level[index-1]+fraction*(vreg_level[index]-vreg_level[index-1])
      let dropout_mv = (vdd_value-vreg_cross)*1000
      let dropout_found = 1
    end
  end
  let index = index+1
end
echo "dropout_mv = $&dropout_mv"
echo "dropout_found = $&dropout_found"

* POWER-DOWN
meas tran t_off when v(vreg)=0.05 fall=1 from=80n
let off_ns = (t_off-80.015n)*1e9
echo "off_ns = $&off_ns"

* LOOP GAIN
* The ring is swapped for a resistor with its slope and current at 0.30,
* 0.40 and 0.50 V. With unity feedback the loop gain is H/(1-H), where H is
* the closed-loop gain from VC to VREG.
alter Rring resistance=1e12
set margin_min = 180
set bandwidth_min = 1e6
foreach level_index 5 1 3
  setplot tran1
  let below = $level_index - 1
  let above = $level_index + 1
  let slope = (iring_level[above]-iring_level[below])/(vreg_level[above]-vreg_level[below])
  let r_ring = 1/slope
  let v_zero = vreg_level[$level_index]-iring_level[$level_index]*r_ring
  let vc_level = levels[$level_index]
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
  echo "level $&tran1.vc_level: ring $&tran1.r_ring ohm, unity gain $&f_unity Hz, margin $&margin deg, bandwidth $&bandwidth MHz"
  let margin_old = $margin_min
  if margin < margin_old
    set margin_min = "$&margin"
  end
  let bandwidth_old = $bandwidth_min
  if bandwidth < bandwidth_old
    set bandwidth_min = "$&bandwidth"
  end
end
echo "bandwidth_mhz = $bandwidth_min"
echo "phase_margin_deg = $margin_min"

* INPUT NOISE
* Input-referred noise at VC = 0.40 V, with the ring equivalent from the last level.
* The spectrum is the plot before the integrated one that noise leaves current.
noise v(vreg) Vc dec 10 1e5 1e9
setplot previous
let noise_1mhz_nv = inoise_spectrum[10]*1e9
let noise_10mhz_nv = inoise_spectrum[20]*1e9
echo "noise_1mhz_nv = $&noise_1mhz_nv"
echo "noise_10mhz_nv = $&noise_10mhz_nv"
.endc
.end
