Tetvane clock switch, phase gates and output buffer
.include /opt/pdk/asap7/models/ngspice/7nm_TT.pm
.include ../circuits/clkswitch.sp
.include ../circuits/phasegate.sp
.include ../circuits/outbuf.sp
.temp 25
.param vdd=0.7 rscale=1 cscale=1 wscale=1
.param ad=7.3e-16 pd=5.4e-8
.param period=250p refperiod=4n edge=15p

* SUPPLIES
* separate sources for the power figures
Vdd vdd 0 {vdd}
Vswitch vdd_switch 0 {vdd}
Vgates vdd_gates 0 {vdd}

* TAP DRIVERS
* A NAND with the strength of the level shifter output (8 fins up, 4 down)
* stands in for each tap, so the tap can be stopped high.
.subckt tapdriver a run y vdd vss
Nnt y a mid vss nmos_lvt l=20n nfin=8 asej={8*ad} adej={8*ad} psej={8*pd} pdej={8*pd} $ stacked pair, 4 fins equivalent
Nnb mid run vss vss nmos_lvt l=20n nfin=8 asej={8*ad} adej={8*ad} psej={8*pd} pdej={8*pd} $ stacked pair, 4 fins equivalent
Npa y a vdd vdd pmos_lvt l=20n nfin=8 asej={8*ad} adej={8*ad} psej={8*pd} pdej={8*pd} $ level shifter pull-up
Npr y run vdd vdd pmos_lvt l=20n nfin=8 asej={8*ad} adej={8*ad} psej={8*pd} pdej={8*pd} $ level shifter pull-up
.ends tapdriver

Vphase0 source0 0 pulse({vdd} 0 {100p+0*period/8} {edge} {edge} {period/2-edge} {period})
Vphase1 source1 0 pulse({vdd} 0 {100p+1*period/8} {edge} {edge} {period/2-edge} {period})
Vphase2 source2 0 pulse({vdd} 0 {100p+2*period/8} {edge} {edge} {period/2-edge} {period})
Vphase3 source3 0 pulse({vdd} 0 {100p+3*period/8} {edge} {edge} {period/2-edge} {period})
Vphase4 source4 0 pulse({vdd} 0 {100p+4*period/8} {edge} {edge} {period/2-edge} {period})
Vphase5 source5 0 pulse({vdd} 0 {100p+5*period/8} {edge} {edge} {period/2-edge} {period})
Vphase6 source6 0 pulse({vdd} 0 {100p+6*period/8} {edge} {edge} {period/2-edge} {period})
Vphase7 source7 0 pulse({vdd} 0 {100p+7*period/8} {edge} {edge} {period/2-edge} {period})

* Only the 0 degree tap stops, during its high phase at 25.13 ns. The other
* phases keep running so that their gates close on the cleared enable.
Vrun run 0 pwl(0 {vdd} 25.13n {vdd} 25.15n 0)

Xdrive0 source0 run phase0 vdd 0 tapdriver
Xdrive1 source1 vdd phase1 vdd 0 tapdriver
Xdrive2 source2 vdd phase2 vdd 0 tapdriver
Xdrive3 source3 vdd phase3 vdd 0 tapdriver
Xdrive4 source4 vdd phase4 vdd 0 tapdriver
Xdrive5 source5 vdd phase5 vdd 0 tapdriver
Xdrive6 source6 vdd phase6 vdd 0 tapdriver
Xdrive7 source7 vdd phase7 vdd 0 tapdriver

* REFERENCE DRIVER
* Same output stage as the reference receiver.
Vrefsource refsource 0 pulse({vdd} 0 1.013n 20p 20p {refperiod/2-20p} {refperiod})
Nrefn ref refsource 0 0 nmos_lvt l=20n nfin=4 asej={4*ad} adej={4*ad} psej={4*pd} pdej={4*pd} $ receiver output stage
Nrefp ref refsource vdd vdd pmos_lvt l=20n nfin=4 asej={4*ad} adej={4*ad} psej={4*pd} pdej={4*pd} $ receiver output stage

* CONTROL SEQUENCE
* tap from 0.7 ns, reference from 3 ns, off from 17 ns, tap from 23 ns,
* then at 26 ns the stopped tap side is cleared and the reference selected
Vseltap seltap_source 0 pwl(0 0 0.7n 0 0.72n {vdd} 3n {vdd} 3.02n 0 23n 0 23.02n {vdd} 26n {vdd} 26.02n 0)
Vselref selref_source 0 pwl(0 0 3n 0 3.02n {vdd} 17n {vdd} 17.02n 0 26n 0 26.02n {vdd})
Vclrtap clrtap_source 0 pwl(0 {vdd} 0.5n {vdd} 0.52n 0 26n 0 26.02n {vdd} 28n {vdd} 28.02n 0)
Vclrref clrref_source 0 pwl(0 {vdd} 0.5n {vdd} 0.52n 0)
Rseltap seltap_source seltap 2k
Rselref selref_source selref 2k
Rclrtap clrtap_source clrtap 2k
Rclrref clrref_source clrref 2k

* DEVICES UNDER TEST
Xswitch phase0 ref seltap selref clrtap clrref switch_out acktap ackref entap vdd_switch 0 clkswitch
Xbuffer switch_out clk vdd_switch 0 outbuf
Xgate0 phase0 entap ph0 vdd_gates 0 phasegate
Xgate1 phase1 entap ph1 vdd_gates 0 phasegate
Xgate2 phase2 entap ph2 vdd_gates 0 phasegate
Xgate3 phase3 entap ph3 vdd_gates 0 phasegate
Xgate4 phase4 entap ph4 vdd_gates 0 phasegate
Xgate5 phase5 entap ph5 vdd_gates 0 phasegate
Xgate6 phase6 entap ph6 vdd_gates 0 phasegate
Xgate7 phase7 entap ph7 vdd_gates 0 phasegate

* LOADS
* 10 fF on CLK, 1 fF pins on PH, and a logic input on each acknowledge
Cclk clk 0 10f
Cpin0 ph0 0 1f
Cpin1 ph1 0 1f
Cpin2 ph2 0 1f
Cpin3 ph3 0 1f
Cpin4 ph4 0 1f
Cpin5 ph5 0 1f
Cpin6 ph6 0 1f
Cpin7 ph7 0 1f
Nacktapn acktap_load acktap 0 0 nmos_lvt l=20n nfin=1 asej={1*ad} adej={1*ad} psej={1*pd} pdej={1*pd} $ logic synchroniser input
Nacktapp acktap_load acktap vdd vdd pmos_lvt l=20n nfin=1 asej={1*ad} adej={1*ad} psej={1*pd} pdej={1*pd} $ logic synchroniser input
Nackrefn ackref_load ackref 0 0 nmos_lvt l=20n nfin=1 asej={1*ad} adej={1*ad} psej={1*pd} pdej={1*pd} $ logic synchroniser input
Nackrefp ackref_load ackref vdd vdd pmos_lvt l=20n nfin=1 asej={1*ad} adej={1*ad} psej={1*pd} pdej={1*pd} $ logic synchroniser input

* WIRES BETWEEN BLOCKS
Cw_phase0 phase0 0 {1f*cscale*wscale}
Cw_phase1 phase1 0 {1f*cscale*wscale}
Cw_phase2 phase2 0 {1f*cscale*wscale}
Cw_phase3 phase3 0 {1f*cscale*wscale}
Cw_phase4 phase4 0 {1f*cscale*wscale}
Cw_phase5 phase5 0 {1f*cscale*wscale}
Cw_phase6 phase6 0 {1f*cscale*wscale}
Cw_phase7 phase7 0 {1f*cscale*wscale}
Cw_ref ref 0 {1f*cscale*wscale}
Cw_seltap seltap 0 {1f*cscale*wscale}
Cw_selref selref 0 {1f*cscale*wscale}
Cw_clrtap clrtap 0 {1f*cscale*wscale}
Cw_clrref clrref 0 {1f*cscale*wscale}
Cw_switch_out switch_out 0 {1f*cscale*wscale}
Cw_acktap acktap 0 {1f*cscale*wscale}
Cw_ackref ackref 0 {1f*cscale*wscale}
Cw_entap entap 0 {1f*cscale*wscale}
Cw_clk clk 0 {1f*cscale*wscale}
Cw_ph0 ph0 0 {1f*cscale*wscale}
Cw_ph1 ph1 0 {1f*cscale*wscale}
Cw_ph2 ph2 0 {1f*cscale*wscale}
Cw_ph3 ph3 0 {1f*cscale*wscale}
Cw_ph4 ph4 0 {1f*cscale*wscale}
Cw_ph5 ph5 0 {1f*cscale*wscale}
Cw_ph6 ph6 0 {1f*cscale*wscale}
Cw_ph7 ph7 0 {1f*cscale*wscale}

* The run starts from zero (uic) because the operating point of the static
* latches does not always converge at ff_cold. Both clears are high at first.
.options method=trap
.tran 1p 34n 0 1.5p uic

.control
set noaskquit
run

* RUN CHECK
* A measure that fails keeps its old value, so every result starts at -1 and
* measures_ok drops to 0 if one is still -1 afterwards.
let end_time = time[length(time)-1]
let sim_complete = end_time gt 33.99n
let measures_ok = 1
let vd = v(vdd)[0]
let tp = 250p
let low = 0.1*vd
let half = 0.5*vd
let high = 0.9*vd
foreach name tap_rise clk_rise tap_fall clk_fall clk_next tap_next rise_time fall_time entap_on entap_on_fall entap_off entap_off_fall acktap_cleared acktap_after clk_cleared ackref_final clk_final
  let $name = -1
end

* STEADY TAP CLOCK
* Edges are taken after 2.2 ns, where the switch has passed the tap for four
* cycles and no reference edge is near.
meas tran tap_rise when v(phase0)=$&half rise=1 td=2.2n > /dev/null
meas tran clk_rise when v(clk)=$&half rise=1 td=$&tap_rise > /dev/null
meas tran tap_fall when v(phase0)=$&half fall=1 td=$&tap_rise > /dev/null
meas tran clk_fall when v(clk)=$&half fall=1 td=$&tap_fall > /dev/null
meas tran clk_next when v(clk)=$&half rise=1 td=$&clk_fall > /dev/null
meas tran tap_next when v(phase0)=$&half rise=1 td=$&tap_fall > /dev/null
let tap_delay_ps = 0.5e12*(clk_rise - tap_rise + clk_fall - tap_fall)
let delay_skew_ps = 1e12*(clk_rise - tap_rise - clk_fall + tap_fall)
let duty_pct = 100*(clk_fall - clk_rise)/(clk_next - clk_rise)
let tap_duty_pct = 100*(tap_fall - tap_rise)/(tap_next - tap_rise)
meas tran rise_time trig v(clk) val=$&low rise=1 td=2.2n targ v(clk) val=$&high rise=1 td=2.2n > /dev/null
meas tran fall_time trig v(clk) val=$&high fall=1 td=2.2n targ v(clk) val=$&low fall=1 td=2.2n > /dev/null
let rise_ps = 1e12*rise_time
let fall_ps = 1e12*fall_time
meas tran switch_current avg i(vswitch) from=2n to=3n > /dev/null
meas tran gates_current avg i(vgates) from=2n to=3n > /dev/null
let switch_power_uw = -1e6*vd*switch_current
let gates_power_uw = -1e6*vd*gates_current

* ENABLE TIMING
* entap must change while the tap is low, and early enough for every latch.
meas tran entap_on when v(entap)=$&half rise=1 td=0.6n > /dev/null
let before = entap_on - tp/2
meas tran entap_on_fall when v(phase0)=$&half fall=1 td=$&before > /dev/null
meas tran entap_off when v(entap)=$&half fall=1 td=2.9n > /dev/null
let before = entap_off - tp/2
meas tran entap_off_fall when v(phase0)=$&half fall=1 td=$&before > /dev/null
let entap_on_ps = 1e12*(entap_on - entap_on_fall)
let entap_off_ps = 1e12*(entap_off - entap_off_fall)

* A gate output opens as its phase rises, and its latch is shut once clk_n
* has fallen one inverter later. An enable that arrives while the latch is
* open must settle before the phase rises, and one that arrives after the
* rise must wait until the latch is shut.
let latch0 = v(xgate0.latch)
let latch1 = v(xgate1.latch)
let latch2 = v(xgate2.latch)
let latch3 = v(xgate3.latch)
let latch4 = v(xgate4.latch)
let latch5 = v(xgate5.latch)
let latch6 = v(xgate6.latch)
let latch7 = v(xgate7.latch)
let clock0 = v(phase0)
let clock1 = v(phase1)
let clock2 = v(phase2)
let clock3 = v(phase3)
let clock4 = v(phase4)
let clock5 = v(phase5)
let clock6 = v(phase6)
let clock7 = v(phase7)
let shut0 = v(xgate0.clk_n)
let shut1 = v(xgate1.clk_n)
let shut2 = v(xgate2.clk_n)
let shut3 = v(xgate3.clk_n)
let shut4 = v(xgate4.clk_n)
let shut5 = v(xgate5.clk_n)
let shut6 = v(xgate6.clk_n)
let shut7 = v(xgate7.clk_n)
let ph_setup_ps = 1e3
let ph_hold_ps = 1e3
foreach edge rise fall
  let enable_time = -1
  meas tran enable_time when v(entap)=$&half $edge=1 td=0.6n > /dev/null
  let before = enable_time - tp
  foreach index 0 1 2 3 4 5 6 7
    let clock_level = -1
    let latch_time = -1
    let clock_after = -1
    let clock_before = -1
    let shut_time = -1
    meas tran clock_level find clock$index at=$&enable_time > /dev/null
    if clock_level lt half
      meas tran latch_time when latch$index=$&half $edge=1 td=$&enable_time > /dev/null
      meas tran clock_after when clock$index=$&half rise=1 td=$&enable_time > /dev/null
      let ph_setup_ps = min(ph_setup_ps, 1e12*(clock_after - latch_time))
      let measures_ok = measures_ok and (latch_time ne -1) and (clock_after ne -1)
    else
      meas tran clock_before when clock$index=$&half rise=1 td=$&before > /dev/null
      meas tran shut_time when shut$index=$&half fall=1 td=$&clock_before > /dev/null
      let ph_hold_ps = min(ph_hold_ps, 1e12*(enable_time - shut_time))
      let measures_ok = measures_ok and (clock_before ne -1) and (shut_time ne -1)
    end
    let measures_ok = measures_ok and (enable_time ne -1) and (clock_level ne -1)
  end
end

* SHORTEST PHASES
* Phases are timed at mid-rail. Crossings of 20 and 80% of VDD are counted as
* well, and a node that crosses them a different number of times has a partial
* pulse, whose width at those levels is then taken. Each loop ends on a failed
* measure, which ngspice reports as an out of interval error.
foreach node clk ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7
  foreach percent 20 50 80
    let level = $percent*vd/100
    let previous = -1
    let width = 1
    let count = 1
    while count lt 400
      let crossing = -1
      meas tran crossing when v($node)=$&level cross=$&count td=0.6n > /dev/null
      if crossing lt 0
        break
      end
      if previous gt 0
        let width = min(width, crossing - previous)
      end
      let previous = crossing
      let count = count + 1
    end
    let crossings_$percent = count
    let width_$percent = width
  end
  if (crossings_20 eq crossings_50) and (crossings_80 eq crossings_50)
    let shortest_$node = width_50
  else
    let shortest_$node = min(width_20, min(width_50, width_80))
  end
end
let ph_shortest = min(min(min(shortest_ph0, shortest_ph1), min(shortest_ph2, shortest_ph3)), min(min(shortest_ph4, shortest_ph5), min(shortest_ph6, shortest_ph7)))
let min_phase_pct = 100*shortest_clk/tp
let ph_min_phase_pct = 100*ph_shortest/tp

* FORCED CLEAR
* The tap stops high at 25.13 ns with the tap side on, clrtap is high from 26
* to 28 ns, and the reference side must then take over. The static clear of
* a stopped tap waits about 1 ns for its delayed copy of clrtap, so the
* cleared state is taken 1.8 ns into the clear.
meas tran acktap_cleared find v(acktap) at=27.8n > /dev/null
meas tran acktap_after find v(acktap) at=29n > /dev/null
meas tran clk_cleared find v(clk) at=27.8n > /dev/null
meas tran ackref_final find v(ackref) at=33.9n > /dev/null
meas tran clk_final find v(clk) at=33.9n > /dev/null
let clr_release = (acktap_cleared lt low) and (acktap_after lt low) and (clk_cleared lt low) and (ackref_final gt high) and (clk_final gt high)

foreach name tap_rise clk_rise tap_fall clk_fall clk_next tap_next rise_time fall_time entap_on entap_on_fall entap_off entap_off_fall acktap_cleared acktap_after clk_cleared ackref_final clk_final
  let measures_ok = measures_ok and ($name ne -1)
end

* FIGURES
echo "sim_complete = $&sim_complete"
echo "measures_ok = $&measures_ok"
echo "tap_delay_ps = $&tap_delay_ps"
echo "delay_skew_ps = $&delay_skew_ps"
echo "rise_ps = $&rise_ps"
echo "fall_ps = $&fall_ps"
echo "duty_pct = $&duty_pct"
echo "tap_duty_pct = $&tap_duty_pct"
echo "min_phase_pct = $&min_phase_pct"
echo "ph_min_phase_pct = $&ph_min_phase_pct"
echo "entap_on_ps = $&entap_on_ps"
echo "entap_off_ps = $&entap_off_ps"
echo "ph_setup_ps = $&ph_setup_ps"
echo "ph_hold_ps = $&ph_hold_ps"
echo "switch_power_uw = $&switch_power_uw"
echo "gates_power_uw = $&gates_power_uw"
echo "clr_release = $&clr_release"
.endc
.end
