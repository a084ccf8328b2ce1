divider bench: div2 and counter from an inverter-driven tap clock
.include /opt/pdk/asap7/models/ngspice/7nm_TT.pm
.include ../circuits/div2.sp
.include ../circuits/tapload.sp
.include ../circuits/counter.sp
.temp 25
.param vdd=0.7 rscale=1 cscale=1 wscale=1
.param fin=4g tmax=1p
.param tin={1/fin} ad=7.3e-16 pd=5.4e-8

* Segment starts in input cycles (ratio 5, 6, 7, 8). Each segment holds restart
* for 20 cycles, releases it half way between two input edges and then runs
* six fb periods.
.param s5=0 s6=88 s7=188 s8=300 send=424
.param hold=20.5 tedge=20p

* SUPPLY
Vdd vdd 0 {vdd}
Vdd_dut vdddut 0 {vdd}

* TAP CLOCK
Vtap tapsrc 0 pulse(0 {vdd} 10p 15p 15p {tin/2-15p} {tin})
Ndrv1n tapmid tapsrc 0 0 nmos_lvt l=20n nfin=2 asej={2*ad} adej={2*ad} psej={2*pd} pdej={2*pd} $ 2 fins: predriver
Ndrv1p tapmid tapsrc vdd vdd pmos_lvt l=20n nfin=2 asej={2*ad} adej={2*ad} psej={2*pd} pdej={2*pd} $ 2 fins: predriver
Ndrv2n tapout tapmid 0 0 nmos_lvt l=20n nfin=3 asej={3*ad} adej={3*ad} psej={3*pd} pdej={3*pd} $ 3 fins: stands in for the tap level shifter
Ndrv2p tapout tapmid vdd vdd pmos_lvt l=20n nfin=3 asej={3*ad} adej={3*ad} psej={3*pd} pdej={3*pd} $ 3 fins: stands in for the tap level shifter
Cw_tapout tapout 0 {1f*cscale*wscale}
Vsense_div2 tapout clk 0

* DUMMY TAP
* A second driver from the same predriver loads a tapload, so the two pin charges
* can be compared edge for edge.
Ndrv3n dumout tapmid 0 0 nmos_lvt l=20n nfin=3 asej={3*ad} adej={3*ad} psej={3*pd} pdej={3*pd} $ 3 fins: same as Ndrv2n
Ndrv3p dumout tapmid vdd vdd pmos_lvt l=20n nfin=3 asej={3*ad} adej={3*ad} psej={3*pd} pdej={3*pd} $ 3 fins: same as Ndrv2p
Cw_dumout dumout 0 {1f*cscale*wscale}
Vsense_tap dumout dumclk 0
Xtap dumclk vdd 0 tapload

* CONTROLS
Vmsel0 msel0src 0 pwl(0 0 {(s6+2)*tin} 0 {(s6+2)*tin+tedge} {vdd} {(s7+2)*tin} {vdd} {(s7+2)*tin+tedge} 0
+ {(s8+2)*tin} 0 {(s8+2)*tin+tedge} {vdd})
Vmsel1 msel1src 0 pwl(0 0 {(s7+2)*tin} 0 {(s7+2)*tin+tedge} {vdd})
Vrestart restartsrc 0 pwl(0 {vdd}
+ {(s5+hold)*tin} {vdd} {(s5+hold)*tin+tedge} 0 {s6*tin} 0 {s6*tin+tedge} {vdd}
+ {(s6+hold)*tin} {vdd} {(s6+hold)*tin+tedge} 0 {s7*tin} 0 {s7*tin+tedge} {vdd}
+ {(s7+hold)*tin} {vdd} {(s7+hold)*tin+tedge} 0 {s8*tin} 0 {s8*tin+tedge} {vdd}
+ {(s8+hold)*tin} {vdd} {(s8+hold)*tin+tedge} 0)
Rmsel0 msel0src msel0 {5k*rscale}
Rmsel1 msel1src msel1 {5k*rscale}
Rrestart restartsrc restart {5k*rscale}
Cw_msel0 msel0 0 {1f*cscale*wscale}
Cw_msel1 msel1 0 {1f*cscale*wscale}
Cw_restart restart 0 {1f*cscale*wscale}

* DEVICE UNDER TEST
Xdiv2 clk q vdddut 0 div2
Cw_q q 0 {1f*cscale*wscale}
Xcounter q msel0 msel1 restart fb vdddut 0 counter

* PFD LOAD
Cw_fb fb 0 {1f*cscale*wscale}
Npfdn pfdin fb 0 0 nmos_lvt l=20n nfin=2 asej={2*ad} adej={2*ad} psej={2*pd} pdej={2*pd} $ 2 fins: PFD clock NMOS
Npfdp pfdin fb vdd vdd pmos_lvt l=20n nfin=2 asej={2*ad} adej={2*ad} psej={2*pd} pdej={2*pd} $ 2 fins: PFD clock PMOS

* TSPC outputs float at DC and the operating point fails without a small shunt
* on every node. 10 Gohm moves a dynamic node by well under 1 mV in a half cycle.
.tran 1p {send*tin} 0 {tmax}
.options method=trap rshunt=1e10

.control
run
let sim_end_ns = 1e9*time[length(time)-1]
echo "sim_end_ns = $&sim_end_ns"

* INPUT PERIOD
meas tran vsupply find v(vdd) at=1n
let vh = vsupply/2
meas tran tclk1 when v(clk)=$&vh rise=10
meas tran tclk2 when v(clk)=$&vh rise=410
let tin = (tclk2 - tclk1)/400
let tq = 2*tin

* RATIO PER SEGMENT
* fb rises 2 to 6 after each release give four periods.
meas tran trel5 when v(restart)=$&vh fall=1
meas tran trel6 when v(restart)=$&vh fall=2
meas tran trel7 when v(restart)=$&vh fall=3
meas tran trel8 when v(restart)=$&vh fall=4
foreach m 5 6 7 8
  let trel = trel$m
  meas tran tfirst when v(fb)=$&vh rise=1 td=$&trel
  meas tran tlast when v(fb)=$&vh rise=6 td=$&trel
  meas tran tsecond when v(fb)=$&vh rise=2 td=$&trel
  let ratio_m$m = (tlast - tsecond)/(4*tin)
  let tfirst$m = tfirst
  meas tran tclkfirst when v(q)=$&vh rise=1 td=$&trel
  let tclkfirst$m = tclkfirst
end

* DUTY AT RATIO 8
meas tran tfall8 when v(fb)=$&vh fall=1 td=$&tsecond
let duty_m8_pct = 100*(tfall8 - tsecond)/(16*tin)

* CLOCK TO FB DELAY
* The q edge that launches fb is the first one after fb minus three quarters of
* a q period, which holds while the delay is under that.
let twin = tsecond - 0.75*tq
meas tran tlaunch when v(q)=$&vh rise=1 td=$&twin
let delay_ps = 1e12*(tsecond - tlaunch)
let twin = tlaunch - 0.75*tin
meas tran tring when v(clk)=$&vh rise=1 td=$&twin
let div2_delay_ps = 1e12*(tlaunch - tring)
let delay_total_ps = delay_ps + div2_delay_ps

* RESTART LATENCY
* Counted in counter clock cycles, from the first q edge after restart falls to the
* edge that launches the first fb rise, both inclusive.
foreach m 5 6 7 8
  let restart_latency_m$m = (tfirst$m - delay_ps*1e-12 - tclkfirst$m)/tq + 1
end
let restart_latency_cycles = restart_latency_m8

* SUPPLY POWER AT RATIO 8
meas tran idut avg i(Vdd_dut) from=$&tsecond to=$&tlast
let power_uw = -1e6*idut*vsupply

* FB LOW-PHASE PEAK
let tlow1 = tfall8 + 30e-12
let tlow2 = tsecond + 8*tq - 30e-12
meas tran fblow max v(fb) from=$&tlow1 to=$&tlow2
let fb_low_peak_mv = 1e3*fblow

* CLOCK PIN CHARGE
* div2 alternates its state, so its pin charge is averaged over two input cycles.
let qdiv = 0
let qtap = 0
let edge = 0
while edge < 4
  let ta = tclk1 + (edge - 0.5)*tin/2
  let tb = ta + tin/2
  meas tran qd integ i(Vsense_div2) from=$&ta to=$&tb
  meas tran qt integ i(Vsense_tap) from=$&ta to=$&tb
  let qdiv = qdiv + abs(qd)
  let qtap = qtap + abs(qt)
  let edge = edge + 1
end
let cin_div2_ff = 1e15*qdiv/(4*vsupply)
let cin_tapload_ff = 1e15*qtap/(4*vsupply)

* RESULTS
let fin_ghz = 1e-9/tin
echo "fin_ghz = $&fin_ghz"
echo "ratio_m5 = $&ratio_m5"
echo "ratio_m6 = $&ratio_m6"
echo "ratio_m7 = $&ratio_m7"
echo "ratio_m8 = $&ratio_m8"
echo "duty_m8_pct = $&duty_m8_pct"
echo "delay_ps = $&delay_ps"
echo "div2_delay_ps = $&div2_delay_ps"
echo "delay_total_ps = $&delay_total_ps"
echo "restart_latency_cycles = $&restart_latency_cycles"
echo "restart_latency_m5 = $&restart_latency_m5"
echo "restart_latency_m6 = $&restart_latency_m6"
echo "restart_latency_m7 = $&restart_latency_m7"
echo "restart_latency_m8 = $&restart_latency_m8"
echo "fb_low_peak_mv = $&fb_low_peak_mv"
echo "power_uw = $&power_uw"
echo "cin_div2_ff = $&cin_div2_ff"
echo "cin_tapload_ff = $&cin_tapload_ff"
.endc
.end
