Tetvane detector testbench: receiver, detector and the pump's switch gates
.include ../circuits/refrx.sp
.include ../circuits/pfd.sp
.param ad=7.3e-16 pd=5.4e-8
.param period=4n tedge=25p tstart=300p
.param err=0 lead=300p comp=0

* SUPPLY
Vdd vdd 0 {vdd}

* REFERENCE PIN
* Pulse edges are 0 to 100 %, so 25 ps gives 20 ps from 10 to 90 %.
Vref refsrc 0 pulse(0 {vdd} {tstart} {tedge} {tedge} {period/2-tedge} {period})
Rref refsrc refpad 50
Cw_refpad refpad 0 {1f*cscale*wscale}
Vsense refpad ref 0
Xrefrx ref refclk vdd 0 refrx
Cw_refclk refclk 0 {1f*cscale*wscale}

* CLOCK SWITCH INPUTS
Rswitch vdd switch 10k
Nsw1 switch refclk 0 0 nmos_lvt l=20n nfin=2 asej={2*ad} adej={2*ad} psej={2*pd} pdej={2*pd} $ 2 fins: CLK0 switch reference input
Nsw2 switch refclk 0 0 nmos_lvt l=20n nfin=2 asej={2*ad} adej={2*ad} psej={2*pd} pdej={2*pd} $ 2 fins: CLK90 switch reference input

* FEEDBACK CLOCK
* The first edge carries its own error (lead), so the measured pulses and NEAR
* come from the second edge.
.param tfb1={tstart+comp+lead} tfb2={tstart+period+comp+err}
Vfb fbsrc 0 pwl(0 {vdd} {tfb1} {vdd} {tfb1+tedge} 0 {tfb1+period/2} 0 {tfb1+period/2+tedge} {vdd}
+ {tfb2} {vdd} {tfb2+tedge} 0 {tfb2+period/2} 0 {tfb2+period/2+tedge} {vdd})
Nfbn fb fbsrc 0 0 nmos_lvt l=20n nfin=3 asej={3*ad} adej={3*ad} psej={3*pd} pdej={3*pd} $ 3 fins: stands in for the counter output stage
Nfbp fb fbsrc vdd vdd pmos_lvt l=20n nfin=3 asej={3*ad} adej={3*ad} psej={3*pd} pdej={3*pd} $ 3 fins: stands in for the counter output stage
Cw_fb fb 0 {1f*cscale*wscale}

* DEVICE UNDER TEST
Xpfd refclk fb up upb dn dnb near vdd 0 pfd

* PUMP SWITCHES
* The steering devices with their sources where the pump holds them in the
* middle of the window.
Vvc vc 0 0.375
Vsup sup 0 0.45
Vsdn sdn 0 0.30
Nswup vc upb sup vdd pmos_slvt l=20n nfin=12 asej={12*ad} adej={12*ad} psej={12*pd} pdej={12*pd} $ pump Nupvc
Nswupb vc up sup vdd pmos_slvt l=20n nfin=12 asej={12*ad} adej={12*ad} psej={12*pd} pdej={12*pd} $ pump Nupbuf
Nswdn vc dn sdn 0 nmos_slvt l=20n nfin=12 asej={12*ad} adej={12*ad} psej={12*pd} pdej={12*pd} $ pump Ndnvc
Nswdnp vc dnb sdn vdd pmos_slvt l=20n nfin=12 asej={12*ad} adej={12*ad} psej={12*pd} pdej={12*pd} $ pump Ndnvcp
Nswdnb vc dnb sdn 0 nmos_slvt l=20n nfin=12 asej={12*ad} adej={12*ad} psej={12*pd} pdej={12*pd} $ pump Ndnbuf
Cw_up up 0 {1f*cscale*wscale}
Cw_upb upb 0 {1f*cscale*wscale}
Cw_dn dn 0 {1f*cscale*wscale}
Cw_dnb dnb 0 {1f*cscale*wscale}

* LOCK DETECTOR INPUT
Nldn nearb near 0 0 nmos_lvt l=20n nfin=1 asej={1*ad} adej={1*ad} psej={1*pd} pdej={1*pd} $ 1 fin: logic input
Nldp nearb near vdd vdd pmos_lvt l=20n nfin=1 asej={1*ad} adej={1*ad} psej={1*pd} pdej={1*pd} $ 1 fin: logic input
Cw_near near 0 {1f*cscale*wscale}

* The dynamic nodes float at DC and the operating point fails at ff_cold, so
* every run starts from zero with uic and the first cycle settles the state.
.options method=trap
.tran 1p 5.65n 0 1p uic

.control
set errors = ( 2 -2 5 -5 20 -20 60 -60 80 -80 150 -150 )
set leads = ( 300 300 300 300 300 300 0 0 0 0 0 0 )
set labels = ( p2 n2 p5 n5 p20 n20 p60 n60 p80 n80 p150 n150 )
set failed = 0

* INPUT SKEW CALIBRATION
alterparam lead = 0
reset
run
let half = v(vdd)[0]/2
meas tran tref when v(refclk)=$&half td=4n rise=1
meas tran tfb when v(fb)=$&half td=4n rise=1
let shift = tref - tfb
alterparam comp = $&shift
alterparam lead = 300e-12
reset

* ZERO ERROR
run
if time[length(time)-1] < 5.64e-9
  set failed = 1
  echo "error: transient stopped early"
end
let half = v(vdd)[0]/2
let low = 0.1*v(vdd)[0]
let high = 0.9*v(vdd)[0]
meas tran tref when v(refclk)=$&half td=4n rise=1
meas tran tfb when v(fb)=$&half td=4n rise=1
meas tran dref trig v(ref) val=$&half td=4n rise=1 targ v(refclk) val=$&half td=4n rise=1
meas tran dreff trig v(ref) val=$&half fall=1 targ v(refclk) val=$&half fall=1
meas tran eref trig v(refclk) val=$&low td=4n rise=1 targ v(refclk) val=$&high td=4n rise=1
meas tran qref integ i(Vsense) from=4.28n to=4.5n
meas tran tupr when v(up)=$&half td=4n rise=1
meas tran tupf when v(up)=$&half td=4n fall=1
meas tran tubf when v(upb)=$&half td=4n fall=1
meas tran tubr when v(upb)=$&half td=4n rise=1
meas tran tdnr when v(dn)=$&half td=4n rise=1
meas tran tdnf when v(dn)=$&half td=4n fall=1
meas tran tdbf when v(dnb)=$&half td=4n fall=1
meas tran tdbr when v(dnb)=$&half td=4n rise=1
meas tran upmax max v(up) from=4n to=4.5n
meas tran dnmax max v(dn) from=4n to=4.5n
meas tran ubmin min v(upb) from=4n to=4.5n
meas tran dbmin min v(dnb) from=4n to=4.5n
let refrx_delay_ps = dref*1e12
let refrx_delay_fall_ps = dreff*1e12
let refrx_edge_ps = eref*1e12
let refrx_cin_ff = (qref/v(vdd)[0])*1e15
let input_skew_ps = (tfb-tref)*1e12
let reset_pulse_ps = 0.5*(tupf-tupr+tdnf-tdnr)*1e12
let overlap_ps = (min(tupf, tdnf) - max(tupr, tdnr))*1e12
let up_skew_rise_ps = (tupr-tubf)*1e12
let up_skew_fall_ps = (tupf-tubr)*1e12
let dn_skew_rise_ps = (tdnr-tdbf)*1e12
let dn_skew_fall_ps = (tdnf-tdbr)*1e12
let up_dn_skew_ps = (tupr-tdnr)*1e12
let net_0_ps = (tupf-tupr-tdnf+tdnr)*1e12
let swing_pct = 100*min(min(upmax, dnmax), v(vdd)[0]-max(ubmin, dbmin))/v(vdd)[0]
let near_0_v = v(near)[length(v(near))-1]
echo "refrx_delay_ps = $&refrx_delay_ps"
echo "refrx_delay_fall_ps = $&refrx_delay_fall_ps"
echo "refrx_edge_ps = $&refrx_edge_ps"
echo "refrx_cin_ff = $&refrx_cin_ff"
echo "input_skew_ps = $&input_skew_ps"
echo "reset_pulse_ps = $&reset_pulse_ps"
echo "overlap_ps = $&overlap_ps"
echo "swing_pct = $&swing_pct"
echo "up_skew_rise_ps = $&up_skew_rise_ps"
echo "up_skew_fall_ps = $&up_skew_fall_ps"
echo "dn_skew_rise_ps = $&dn_skew_rise_ps"
echo "dn_skew_fall_ps = $&dn_skew_fall_ps"
echo "up_dn_skew_ps = $&up_dn_skew_ps"
echo "net_0_ps = $&net_0_ps"
echo "near_0_v = $&near_0_v"

* PHASE ERROR SWEEP
set k = 1
foreach e $errors
  let errval = $e*1e-12
  let leadval = $leads[$k]*1e-12
  alterparam err = $&errval
  alterparam lead = $&leadval
  reset
  run
  if time[length(time)-1] < 5.64e-9
    set failed = 1
    echo "error: transient stopped early at $e ps"
  end
  let half = v(vdd)[0]/2
  meas tran wup trig v(up) val=$&half td=4n rise=1 targ v(up) val=$&half td=4n fall=1
  meas tran wdn trig v(dn) val=$&half td=4n rise=1 targ v(dn) val=$&half td=4n fall=1
  let net = (wup-wdn)*1e12
  let nearv = v(near)[length(v(near))-1]
  echo "net_$labels[$k]_ps = $&net"
  echo "near_$labels[$k]_v = $&nearv"
  let gain = (wup-wdn)/($e*1e-12)
  set gain_$labels[$k] = "$&gain"
  let next = $k + 1
  set k = $&next
end

* DEAD ZONE
* Net pulse per unit of phase error at 2 ps, the weaker of the two signs. A
* dead zone, or a pulse of the wrong sign, makes it zero or negative.
let small_error_gain = min($gain_p2, $gain_n2)
echo "small_error_gain = $&small_error_gain"
if $failed = 1
  echo "error: a run stopped early"
  quit 1
end
quit
.endc
.end
