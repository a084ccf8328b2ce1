.subckt clkswitch tap ref seltap selref clrtap clrref out acktap ackref entap vdd vss
.param ad=7.3e-16 pd=5.4e-8

* The flops are dynamic. A 0.3 fF node on lvt devices droops about 20 mV in
* the 2 ns reference half period at ss_hot, so only a stopped clock needs
* holding. The clear devices are slvt so that their leakage keeps a floating
* node at its cleared level.

* TAP SIDE
* first flop, gated by enref
Ntap1_master_p tap1_master_n seltap vdd vdd pmos_lvt l=20n nfin=1 asej={1*ad} adej={1*ad} psej={1*pd} pdej={1*pd} $ 1 fin: half a tap period to settle
Ntap1_master_clock tap1_master_n tap tap1_master_down vss nmos_lvt l=20n nfin=1 asej={1*ad} adej={1*ad} psej={1*pd} pdej={1*pd} $ 1 fin: half a tap period to settle
Ntap1_master_data tap1_master_down seltap vss vss nmos_lvt l=20n nfin=1 asej={1*ad} adej={1*ad} psej={1*pd} pdej={1*pd} $ 1 fin: half a tap period to settle
Ntap1_eval_clock tap1_eval_up1 tap vdd vdd pmos_lvt l=20n nfin=2 asej={2*ad} adej={2*ad} psej={2*pd} pdej={2*pd} $ 2 fins: lvt keeps the cleared node low
Ntap1_eval_gate tap1_eval_up2 enref tap1_eval_up1 vdd pmos_lvt l=20n nfin=2 asej={2*ad} adej={2*ad} psej={2*pd} pdej={2*pd} $ 2 fins: lvt keeps the cleared node low
Ntap1_eval_data tap1_eval tap1_master_n tap1_eval_up2 vdd pmos_lvt l=20n nfin=2 asej={2*ad} adej={2*ad} psej={2*pd} pdej={2*pd} $ 2 fins: lvt keeps the cleared node low
Ntap1_eval_reset tap1_eval tap vss vss nmos_lvt l=20n nfin=1 asej={1*ad} adej={1*ad} psej={1*pd} pdej={1*pd} $ 1 fin: light node
Ntap1_slave_data tap1_slave_up tap1_eval vdd vdd pmos_lvt l=20n nfin=1 asej={1*ad} adej={1*ad} psej={1*pd} pdej={1*pd} $ 1 fin: half a tap period to rise
Ntap1_slave_clock tap1_n tap tap1_slave_up vdd pmos_lvt l=20n nfin=1 asej={1*ad} adej={1*ad} psej={1*pd} pdej={1*pd} $ 1 fin: half a tap period to rise
Ntap1_slave_n tap1_n tap1_eval vss vss nmos_lvt l=20n nfin=2 asej={2*ad} adej={2*ad} psej={2*pd} pdej={2*pd} $ 2 fins: overrides the keeper

* second flop
* acktap is the master node of this flop, so the acknowledge leads entap by
* up to one tap period.
Ntap2_master_p acktap tap1_n vdd vdd pmos_lvt l=20n nfin=2 asej={2*ad} adej={2*ad} psej={2*pd} pdej={2*pd} $ 2 fins: drives the acknowledge wire
Ntap2_master_clock acktap tap tap2_master_down vss nmos_lvt l=20n nfin=2 asej={2*ad} adej={2*ad} psej={2*pd} pdej={2*pd} $ 2 fins: drives the acknowledge wire
Ntap2_master_data tap2_master_down tap1_n vss vss nmos_lvt l=20n nfin=2 asej={2*ad} adej={2*ad} psej={2*pd} pdej={2*pd} $ 2 fins: drives the acknowledge wire
Ntap2_eval_data tap2_eval_up acktap vdd vdd pmos_slvt l=20n nfin=6 asej={6*ad} adej={6*ad} psej={6*pd} pdej={6*pd} $ 6 fins: entap falls two stages after tap
Ntap2_eval_clock tap2_eval tap tap2_eval_up vdd pmos_slvt l=20n nfin=6 asej={6*ad} adej={6*ad} psej={6*pd} pdej={6*pd} $ 6 fins: entap falls two stages after tap
* tap2_eval is reset only while acktap is high. On a disabled side it then
* stays high through the high phase, and entap neither glitches nor floats.
Ntap2_eval_reset tap2_eval tap tap2_eval_down vss nmos_slvt l=20n nfin=2 asej={2*ad} adej={2*ad} psej={2*pd} pdej={2*pd} $ 2 fins: a whole high phase to reset
Ntap2_eval_reset_gate tap2_eval_down acktap vss vss nmos_slvt l=20n nfin=2 asej={2*ad} adej={2*ad} psej={2*pd} pdej={2*pd} $ 2 fins: a whole high phase to reset
Ntap2_out_data entap_up tap2_eval vdd vdd pmos_slvt l=20n nfin=10 asej={10*ad} adej={10*ad} psej={10*pd} pdej={10*pd} $ 10 fins: entap rises one stage after tap, into 3 fF and four open latches
Ntap2_out_clock entap tap entap_up vdd pmos_slvt l=20n nfin=10 asej={10*ad} adej={10*ad} psej={10*pd} pdej={10*pd} $ 10 fins: entap rises one stage after tap, into 3 fF and four open latches
Ntap2_out_n entap tap2_eval vss vss nmos_slvt l=20n nfin=12 asej={12*ad} adej={12*ad} psej={12*pd} pdej={12*pd} $ 12 fins: entap falls before phase 5 rises

* clear and hold
* Clearing acktap turns on the tap1_n keeper, which sets the first flop even
* with tap stopped high.
Ntap1_clear tap1_eval clrtap vss vss nmos_slvt l=20n nfin=2 asej={2*ad} adej={2*ad} psej={2*pd} pdej={2*pd} $ 2 fins: beats the evaluate stack
Ntap2_clear acktap clrtap vss vss nmos_slvt l=20n nfin=3 asej={3*ad} adej={3*ad} psej={3*pd} pdej={3*pd} $ 3 fins: beats the master pull-up
Ntap1_hold tap1_n acktap vdd vdd pmos_rvt l=80n nfin=1 asej={1*ad} adej={1*ad} psej={1*pd} pdej={1*pd} $ long channel: weak keeper
* The static clear of entap waits for a delayed copy of clrtap, so that a
* running tap first drops entap through the cleared flops in its low phase,
* as a deselect does, and only a stopped tap is cleared by force. The copy is
* squared by two inverters, because a slow gate makes entap fall slowly
* through the phase gates' latches. The release is not delayed.
Ntap_enable_clear entap clrtap tap_clear_stack vss nmos_slvt l=20n nfin=4 asej={4*ad} adej={4*ad} psej={4*pd} pdej={4*pd} $ 4 fins: stacked pair, as strong as the old 2-fin clear
Ntap_enable_late tap_clear_stack clrtap_late vss vss nmos_slvt l=20n nfin=4 asej={4*ad} adej={4*ad} psej={4*pd} pdej={4*pd} $ 4 fins: stacked pair, as strong as the old 2-fin clear
Rtap_clear_delay clrtap clrtap_slow {15k*rscale} $ about 1 ns to the inverter's threshold with the capacitor, several tap periods
Ctap_clear_delay clrtap_slow vss {100f*cscale}
Ntap_late_n1 clrtap_slow_n clrtap_slow vss vss nmos_lvt l=20n nfin=1 asej={1*ad} adej={1*ad} psej={1*pd} pdej={1*pd} $ 1 fin: drives one inverter
Ntap_late_p1 clrtap_slow_n clrtap_slow vdd vdd pmos_lvt l=20n nfin=1 asej={1*ad} adej={1*ad} psej={1*pd} pdej={1*pd} $ 1 fin: drives one inverter
Ntap_late_n2 clrtap_late clrtap_slow_n vss vss nmos_lvt l=20n nfin=2 asej={2*ad} adej={2*ad} psej={2*pd} pdej={2*pd} $ 2 fins: a fast edge on the 4-fin clear
Ntap_late_p2 clrtap_late clrtap_slow_n vdd vdd pmos_lvt l=20n nfin=2 asej={2*ad} adej={2*ad} psej={2*pd} pdej={2*pd} $ 2 fins: a fast edge on the 4-fin clear
* The phase 4 gate opens as tap rises and shares its latch charge with
* entap, so entap is held high from tap_gated_n through the high phase.
Ntap_enable_hold entap tap_gated_n vdd vdd pmos_slvt l=20n nfin=2 asej={2*ad} adej={2*ad} psej={2*pd} pdej={2*pd} $ 2 fins: refills entap within a few ps

* REFERENCE SIDE
* first flop, gated by entap
Nref1_master_p ref1_master_n selref vdd vdd pmos_rvt l=20n nfin=1 asej={1*ad} adej={1*ad} psej={1*pd} pdej={1*pd} $ 1 fin: 2 ns to settle
Nref1_master_clock ref1_master_n ref ref1_master_down vss nmos_lvt l=20n nfin=1 asej={1*ad} adej={1*ad} psej={1*pd} pdej={1*pd} $ 1 fin: 2 ns to settle
Nref1_master_data ref1_master_down selref vss vss nmos_lvt l=20n nfin=1 asej={1*ad} adej={1*ad} psej={1*pd} pdej={1*pd} $ 1 fin: 2 ns to settle
Nref1_eval_clock ref1_eval_up1 ref vdd vdd pmos_lvt l=20n nfin=1 asej={1*ad} adej={1*ad} psej={1*pd} pdej={1*pd} $ 1 fin: lvt keeps the cleared node low
Nref1_eval_gate ref1_eval_up2 entap ref1_eval_up1 vdd pmos_lvt l=20n nfin=1 asej={1*ad} adej={1*ad} psej={1*pd} pdej={1*pd} $ 1 fin: lvt keeps the cleared node low
Nref1_eval_data ref1_eval ref1_master_n ref1_eval_up2 vdd pmos_lvt l=20n nfin=1 asej={1*ad} adej={1*ad} psej={1*pd} pdej={1*pd} $ 1 fin: lvt keeps the cleared node low
Nref1_eval_reset ref1_eval ref vss vss nmos_lvt l=20n nfin=1 asej={1*ad} adej={1*ad} psej={1*pd} pdej={1*pd} $ 1 fin: light node
Nref1_slave_data ref1_slave_up ref1_eval vdd vdd pmos_lvt l=20n nfin=1 asej={1*ad} adej={1*ad} psej={1*pd} pdej={1*pd} $ 1 fin: 2 ns to rise
Nref1_slave_clock ref1_n ref ref1_slave_up vdd pmos_lvt l=20n nfin=1 asej={1*ad} adej={1*ad} psej={1*pd} pdej={1*pd} $ 1 fin: 2 ns to rise
Nref1_slave_n ref1_n ref1_eval vss vss nmos_lvt l=20n nfin=2 asej={2*ad} adej={2*ad} psej={2*pd} pdej={2*pd} $ 2 fins: overrides the keeper

* second flop
Nref2_master_p ackref ref1_n vdd vdd pmos_rvt l=20n nfin=1 asej={1*ad} adej={1*ad} psej={1*pd} pdej={1*pd} $ 1 fin: rvt keeps the cleared node low
Nref2_master_clock ackref ref ref2_master_down vss nmos_lvt l=20n nfin=1 asej={1*ad} adej={1*ad} psej={1*pd} pdej={1*pd} $ 1 fin: 2 ns to settle
Nref2_master_data ref2_master_down ref1_n vss vss nmos_lvt l=20n nfin=1 asej={1*ad} adej={1*ad} psej={1*pd} pdej={1*pd} $ 1 fin: 2 ns to settle
Nref2_eval_clock ref2_eval_up ref vdd vdd pmos_lvt l=20n nfin=2 asej={2*ad} adej={2*ad} psej={2*pd} pdej={2*pd} $ 2 fins: ahead of the enref pull-up, small glitch
Nref2_eval_data ref2_eval ackref ref2_eval_up vdd pmos_lvt l=20n nfin=2 asej={2*ad} adej={2*ad} psej={2*pd} pdej={2*pd} $ 2 fins: ahead of the enref pull-up, small glitch
Nref2_eval_reset ref2_eval ref vss vss nmos_lvt l=20n nfin=1 asej={1*ad} adej={1*ad} psej={1*pd} pdej={1*pd} $ 1 fin: light node
Nref2_out_clock enref_up ref vdd vdd pmos_rvt l=20n nfin=1 asej={1*ad} adej={1*ad} psej={1*pd} pdej={1*pd} $ 1 fin: slower than ref2_eval, small glitch
Nref2_out_data enref ref2_eval enref_up vdd pmos_rvt l=20n nfin=1 asej={1*ad} adej={1*ad} psej={1*pd} pdej={1*pd} $ 1 fin: slower than ref2_eval, small glitch
Nref2_out_n enref ref2_eval vss vss nmos_lvt l=20n nfin=1 asej={1*ad} adej={1*ad} psej={1*pd} pdej={1*pd} $ 1 fin: one NAND and the tap request

* clear and hold
Nref1_clear ref1_eval clrref vss vss nmos_slvt l=20n nfin=2 asej={2*ad} adej={2*ad} psej={2*pd} pdej={2*pd} $ 2 fins: beats the evaluate stack
Nref2_clear ackref clrref vss vss nmos_slvt l=20n nfin=2 asej={2*ad} adej={2*ad} psej={2*pd} pdej={2*pd} $ 2 fins: beats the master pull-up
Nref1_hold ref1_n ackref vdd vdd pmos_rvt l=80n nfin=1 asej={1*ad} adej={1*ad} psej={1*pd} pdej={1*pd} $ long channel: weak keeper
* The same for the reference side, with a delay over a reference half period.
Nref_enable_clear enref clrref ref_clear_stack vss nmos_slvt l=20n nfin=4 asej={4*ad} adej={4*ad} psej={4*pd} pdej={4*pd} $ 4 fins: stacked pair, as strong as the old 2-fin clear
Nref_enable_late ref_clear_stack clrref_late vss vss nmos_slvt l=20n nfin=4 asej={4*ad} adej={4*ad} psej={4*pd} pdej={4*pd} $ 4 fins: stacked pair, as strong as the old 2-fin clear
Rref_clear_delay clrref clrref_slow {40k*rscale} $ about 2.8 ns to the inverter's threshold with the capacitor
Cref_clear_delay clrref_slow vss {100f*cscale}
Nref_late_n1 clrref_slow_n clrref_slow vss vss nmos_lvt l=20n nfin=1 asej={1*ad} adej={1*ad} psej={1*pd} pdej={1*pd} $ 1 fin: drives one inverter
Nref_late_p1 clrref_slow_n clrref_slow vdd vdd pmos_lvt l=20n nfin=1 asej={1*ad} adej={1*ad} psej={1*pd} pdej={1*pd} $ 1 fin: drives one inverter
Nref_late_n2 clrref_late clrref_slow_n vss vss nmos_lvt l=20n nfin=2 asej={2*ad} adej={2*ad} psej={2*pd} pdej={2*pd} $ 2 fins: a fast edge on the 4-fin clear
Nref_late_p2 clrref_late clrref_slow_n vdd vdd pmos_lvt l=20n nfin=2 asej={2*ad} adej={2*ad} psej={2*pd} pdej={2*pd} $ 2 fins: a fast edge on the 4-fin clear

* CLOCK PATH
Ngate_tap_n1 tap_gated_n tap tap_gated_down vss nmos_slvt l=20n nfin=3 asej={3*ad} adej={3*ad} psej={3*pd} pdej={3*pd} $ 3 fins: stacked pair on the tap edge
Ngate_tap_n2 tap_gated_down entap vss vss nmos_slvt l=20n nfin=3 asej={3*ad} adej={3*ad} psej={3*pd} pdej={3*pd} $ 3 fins: stacked pair on the tap edge
Ngate_tap_p1 tap_gated_n tap vdd vdd pmos_slvt l=20n nfin=3 asej={3*ad} adej={3*ad} psej={3*pd} pdej={3*pd} $ 3 fins: tap edge
Ngate_tap_p2 tap_gated_n entap vdd vdd pmos_slvt l=20n nfin=1 asej={1*ad} adej={1*ad} psej={1*pd} pdej={1*pd} $ 1 fin: static input
Ngate_ref_n1 ref_gated_n ref ref_gated_down vss nmos_lvt l=20n nfin=2 asej={2*ad} adej={2*ad} psej={2*pd} pdej={2*pd} $ 2 fins: stacked pair, bypass only
Ngate_ref_n2 ref_gated_down enref vss vss nmos_lvt l=20n nfin=2 asej={2*ad} adej={2*ad} psej={2*pd} pdej={2*pd} $ 2 fins: stacked pair, bypass only
Ngate_ref_p1 ref_gated_n ref vdd vdd pmos_lvt l=20n nfin=2 asej={2*ad} adej={2*ad} psej={2*pd} pdej={2*pd} $ 2 fins: bypass edge
Ngate_ref_p2 ref_gated_n enref vdd vdd pmos_lvt l=20n nfin=1 asej={1*ad} adej={1*ad} psej={1*pd} pdej={1*pd} $ 1 fin: static input
Ngate_out_n1 out tap_gated_n out_down vss nmos_slvt l=20n nfin=4 asej={4*ad} adej={4*ad} psej={4*pd} pdej={4*pd} $ 4 fins: stacked pair into the buffer
Ngate_out_n2 out_down ref_gated_n vss vss nmos_slvt l=20n nfin=4 asej={4*ad} adej={4*ad} psej={4*pd} pdej={4*pd} $ 4 fins: stacked pair into the buffer
Ngate_out_p1 out tap_gated_n vdd vdd pmos_slvt l=20n nfin=3 asej={3*ad} adej={3*ad} psej={3*pd} pdej={3*pd} $ 3 fins: into the buffer
Ngate_out_p2 out ref_gated_n vdd vdd pmos_slvt l=20n nfin=3 asej={3*ad} adej={3*ad} psej={3*pd} pdej={3*pd} $ 3 fins: into the buffer

* WIRE LOADS
Cw_tap1_master_n tap1_master_n vss {0.15f*cscale*wscale}
Cw_tap1_master_down tap1_master_down vss {0.15f*cscale*wscale}
Cw_tap1_eval_up1 tap1_eval_up1 vss {0.15f*cscale*wscale}
Cw_tap1_eval_up2 tap1_eval_up2 vss {0.15f*cscale*wscale}
Cw_enref enref vss {0.15f*cscale*wscale}
Cw_tap1_eval tap1_eval vss {0.15f*cscale*wscale}
Cw_tap1_slave_up tap1_slave_up vss {0.15f*cscale*wscale}
Cw_tap1_n tap1_n vss {0.15f*cscale*wscale}
Cw_tap2_master_down tap2_master_down vss {0.15f*cscale*wscale}
Cw_tap2_eval_up tap2_eval_up vss {0.15f*cscale*wscale}
Cw_tap2_eval tap2_eval vss {0.15f*cscale*wscale}
Cw_tap2_eval_down tap2_eval_down vss {0.15f*cscale*wscale}
Cw_entap_up entap_up vss {0.15f*cscale*wscale}
Cw_tap_gated_n tap_gated_n vss {0.15f*cscale*wscale}
Cw_ref1_master_n ref1_master_n vss {0.15f*cscale*wscale}
Cw_ref1_master_down ref1_master_down vss {0.15f*cscale*wscale}
Cw_ref1_eval_up1 ref1_eval_up1 vss {0.15f*cscale*wscale}
Cw_ref1_eval_up2 ref1_eval_up2 vss {0.15f*cscale*wscale}
Cw_ref1_eval ref1_eval vss {0.15f*cscale*wscale}
Cw_ref1_slave_up ref1_slave_up vss {0.15f*cscale*wscale}
Cw_ref1_n ref1_n vss {0.15f*cscale*wscale}
Cw_ref2_master_down ref2_master_down vss {0.15f*cscale*wscale}
Cw_ref2_eval_up ref2_eval_up vss {0.15f*cscale*wscale}
Cw_ref2_eval ref2_eval vss {0.15f*cscale*wscale}
Cw_enref_up enref_up vss {0.15f*cscale*wscale}
Cw_tap_gated_down tap_gated_down vss {0.15f*cscale*wscale}
Cw_ref_gated_n ref_gated_n vss {0.15f*cscale*wscale}
Cw_ref_gated_down ref_gated_down vss {0.15f*cscale*wscale}
Cw_out_down out_down vss {0.15f*cscale*wscale}
Cw_tap_clear_stack tap_clear_stack vss {0.15f*cscale*wscale}
Cw_ref_clear_stack ref_clear_stack vss {0.15f*cscale*wscale}
Cw_clrtap_slow_n clrtap_slow_n vss {0.15f*cscale*wscale}
Cw_clrtap_late clrtap_late vss {0.15f*cscale*wscale}
Cw_clrref_slow_n clrref_slow_n vss {0.15f*cscale*wscale}
Cw_clrref_late clrref_late vss {0.15f*cscale*wscale}
.ends
