.subckt clkswitch tap ref seltap selref clrtap clrref out acktap ackref entap vdd vss
.param ad=7.3e-16 pd=5.4e-8

* Every latch is static. At 105 C a dynamic node on slvt or lvt devices leaks
* away in far less than the 2 ns half period of the reference, and either
* clock may stop.

* TAP SIDE
* local clocks and clear
Ntap_clock_n tap_n tap vss vss nmos_slvt l=20n nfin=3 asej={3*ad} adej={3*ad} psej={3*pd} pdej={3*pd} $ 3 fins: clocks both flops
Ntap_clock_p tap_n tap vdd vdd pmos_slvt l=20n nfin=3 asej={3*ad} adej={3*ad} psej={3*pd} pdej={3*pd} $ 3 fins: clocks both flops
Ntap_fast_n tap_fast_n tap vss vss nmos_slvt l=20n nfin=4 asej={4*ad} adej={4*ad} psej={4*pd} pdej={4*pd} $ 4 fins: clocks the entap pull-down alone
Ntap_fast_p tap_fast_n tap vdd vdd pmos_slvt l=20n nfin=4 asej={4*ad} adej={4*ad} psej={4*pd} pdej={4*pd} $ 4 fins: clocks the entap pull-down alone
Ntap_clear_n clrtap_n clrtap vss vss nmos_lvt l=20n nfin=1 asej={1*ad} adej={1*ad} psej={1*pd} pdej={1*pd} $ 1 fin: static
Ntap_clear_p clrtap_n clrtap vdd vdd pmos_lvt l=20n nfin=1 asej={1*ad} adej={1*ad} psej={1*pd} pdej={1*pd} $ 1 fin: static

* request, held off while the other side is enabled
Ntap_request_n1 tapreq_n seltap tapreq_n_down vss nmos_lvt l=20n nfin=1 asej={1*ad} adej={1*ad} psej={1*pd} pdej={1*pd} $ 1 fin: asynchronous select
Ntap_request_n2 tapreq_n_down enref_n vss vss nmos_lvt l=20n nfin=1 asej={1*ad} adej={1*ad} psej={1*pd} pdej={1*pd} $ 1 fin: asynchronous select
Ntap_request_p1 tapreq_n seltap vdd vdd pmos_lvt l=20n nfin=1 asej={1*ad} adej={1*ad} psej={1*pd} pdej={1*pd} $ 1 fin: asynchronous select
Ntap_request_p2 tapreq_n enref_n vdd vdd pmos_lvt l=20n nfin=1 asej={1*ad} adej={1*ad} psej={1*pd} pdej={1*pd} $ 1 fin: asynchronous select
Ntap_request_inv_n tapreq tapreq_n vss vss nmos_lvt l=20n nfin=1 asej={1*ad} adej={1*ad} psej={1*pd} pdej={1*pd} $ 1 fin: asynchronous select
Ntap_request_inv_p tapreq tapreq_n vdd vdd pmos_lvt l=20n nfin=1 asej={1*ad} adej={1*ad} psej={1*pd} pdej={1*pd} $ 1 fin: asynchronous select

* first flop
Ntap1_master_pass_n tap1_master tap tapreq vss nmos_slvt l=20n nfin=1 asej={1*ad} adej={1*ad} psej={1*pd} pdej={1*pd} $ 1 fin: one gate and a keeper
Ntap1_master_pass_p tap1_master tap_n tapreq vdd pmos_slvt l=20n nfin=1 asej={1*ad} adej={1*ad} psej={1*pd} pdej={1*pd} $ 1 fin: one gate and a keeper
Ntap1_master_gate_n1 tap1_master_n tap1_master tap1_master_n_down vss nmos_slvt l=20n nfin=1 asej={1*ad} adej={1*ad} psej={1*pd} pdej={1*pd} $ 1 fin: one pass gate
Ntap1_master_gate_n2 tap1_master_n_down clrtap_n vss vss nmos_slvt l=20n nfin=1 asej={1*ad} adej={1*ad} psej={1*pd} pdej={1*pd} $ 1 fin: one pass gate
Ntap1_master_gate_p1 tap1_master_n tap1_master vdd vdd pmos_slvt l=20n nfin=1 asej={1*ad} adej={1*ad} psej={1*pd} pdej={1*pd} $ 1 fin: one pass gate
Ntap1_master_gate_p2 tap1_master_n clrtap_n vdd vdd pmos_slvt l=20n nfin=1 asej={1*ad} adej={1*ad} psej={1*pd} pdej={1*pd} $ 1 fin: one pass gate
Ntap1_master_hold_p_data tap1_master_hold_up tap1_master_n vdd vdd pmos_slvt l=20n nfin=1 asej={1*ad} adej={1*ad} psej={1*pd} pdej={1*pd} $ 1 fin: keeper
Ntap1_master_hold_p_clock tap1_master tap tap1_master_hold_up vdd pmos_slvt l=20n nfin=1 asej={1*ad} adej={1*ad} psej={1*pd} pdej={1*pd} $ 1 fin: keeper
Ntap1_master_hold_n_clock tap1_master tap_n tap1_master_hold_down vss nmos_slvt l=20n nfin=1 asej={1*ad} adej={1*ad} psej={1*pd} pdej={1*pd} $ 1 fin: keeper
Ntap1_master_hold_n_data tap1_master_hold_down tap1_master_n vss vss nmos_slvt l=20n nfin=1 asej={1*ad} adej={1*ad} psej={1*pd} pdej={1*pd} $ 1 fin: keeper
Ntap1_slave_pass_n tap1_slave tap_n tap1_master_n vss nmos_slvt l=20n nfin=1 asej={1*ad} adej={1*ad} psej={1*pd} pdej={1*pd} $ 1 fin: one gate and a keeper
Ntap1_slave_pass_p tap1_slave tap tap1_master_n vdd pmos_slvt l=20n nfin=1 asej={1*ad} adej={1*ad} psej={1*pd} pdej={1*pd} $ 1 fin: one gate and a keeper
Ntap1_slave_gate_p1 tap1_out tap1_slave tap1_out_up vdd pmos_slvt l=20n nfin=1 asej={1*ad} adej={1*ad} psej={1*pd} pdej={1*pd} $ 1 fin: one pass gate
Ntap1_slave_gate_p2 tap1_out_up clrtap vdd vdd pmos_slvt l=20n nfin=1 asej={1*ad} adej={1*ad} psej={1*pd} pdej={1*pd} $ 1 fin: one pass gate
Ntap1_slave_gate_n1 tap1_out tap1_slave vss vss nmos_slvt l=20n nfin=1 asej={1*ad} adej={1*ad} psej={1*pd} pdej={1*pd} $ 1 fin: one pass gate
Ntap1_slave_gate_n2 tap1_out clrtap vss vss nmos_slvt l=20n nfin=1 asej={1*ad} adej={1*ad} psej={1*pd} pdej={1*pd} $ 1 fin: one pass gate
Ntap1_slave_hold_p_data tap1_slave_hold_up tap1_out vdd vdd pmos_slvt l=20n nfin=1 asej={1*ad} adej={1*ad} psej={1*pd} pdej={1*pd} $ 1 fin: keeper
Ntap1_slave_hold_p_clock tap1_slave tap_n tap1_slave_hold_up vdd pmos_slvt l=20n nfin=1 asej={1*ad} adej={1*ad} psej={1*pd} pdej={1*pd} $ 1 fin: keeper
Ntap1_slave_hold_n_clock tap1_slave tap tap1_slave_hold_down vss nmos_slvt l=20n nfin=1 asej={1*ad} adej={1*ad} psej={1*pd} pdej={1*pd} $ 1 fin: keeper
Ntap1_slave_hold_n_data tap1_slave_hold_down tap1_out vss vss nmos_slvt l=20n nfin=1 asej={1*ad} adej={1*ad} psej={1*pd} pdej={1*pd} $ 1 fin: keeper

* second flop
* The slave drives entap through a clocked inverter switched by tap itself and
* by its own fast inverter, so entap settles within two light stages of the
* tap falling edge. Every phase gate must see it before phase 5 rises, 45
* degrees later.
Ntap2_master_pass_n tap2_master tap tap1_out vss nmos_slvt l=20n nfin=1 asej={1*ad} adej={1*ad} psej={1*pd} pdej={1*pd} $ 1 fin: one gate and a keeper
Ntap2_master_pass_p tap2_master tap_n tap1_out vdd pmos_slvt l=20n nfin=1 asej={1*ad} adej={1*ad} psej={1*pd} pdej={1*pd} $ 1 fin: one gate and a keeper
Ntap2_master_gate_n1 tap2_master_n tap2_master tap2_master_n_down vss nmos_slvt l=20n nfin=1 asej={1*ad} adej={1*ad} psej={1*pd} pdej={1*pd} $ 1 fin: one pass gate
Ntap2_master_gate_n2 tap2_master_n_down clrtap_n vss vss nmos_slvt l=20n nfin=1 asej={1*ad} adej={1*ad} psej={1*pd} pdej={1*pd} $ 1 fin: one pass gate
Ntap2_master_gate_p1 tap2_master_n tap2_master vdd vdd pmos_slvt l=20n nfin=1 asej={1*ad} adej={1*ad} psej={1*pd} pdej={1*pd} $ 1 fin: one pass gate
Ntap2_master_gate_p2 tap2_master_n clrtap_n vdd vdd pmos_slvt l=20n nfin=1 asej={1*ad} adej={1*ad} psej={1*pd} pdej={1*pd} $ 1 fin: one pass gate
Ntap2_master_hold_p_data tap2_master_hold_up tap2_master_n vdd vdd pmos_slvt l=20n nfin=1 asej={1*ad} adej={1*ad} psej={1*pd} pdej={1*pd} $ 1 fin: keeper
Ntap2_master_hold_p_clock tap2_master tap tap2_master_hold_up vdd pmos_slvt l=20n nfin=1 asej={1*ad} adej={1*ad} psej={1*pd} pdej={1*pd} $ 1 fin: keeper
Ntap2_master_hold_n_clock tap2_master tap_n tap2_master_hold_down vss nmos_slvt l=20n nfin=1 asej={1*ad} adej={1*ad} psej={1*pd} pdej={1*pd} $ 1 fin: keeper
Ntap2_master_hold_n_data tap2_master_hold_down tap2_master_n vss vss nmos_slvt l=20n nfin=1 asej={1*ad} adej={1*ad} psej={1*pd} pdej={1*pd} $ 1 fin: keeper
Ntap2_drive_p_data entap_drive_up tap2_master_n vdd vdd pmos_slvt l=20n nfin=8 asej={8*ad} adej={8*ad} psej={8*pd} pdej={8*pd} $ 8 fins: entap rises one stage after tap, into 3 fF
Ntap2_drive_p_clock entap tap entap_drive_up vdd pmos_slvt l=20n nfin=8 asej={8*ad} adej={8*ad} psej={8*pd} pdej={8*pd} $ 8 fins: entap rises one stage after tap, into 3 fF
Ntap2_drive_n_clock entap tap_fast_n entap_drive_down vss nmos_slvt l=20n nfin=10 asej={10*ad} adej={10*ad} psej={10*pd} pdej={10*pd} $ 10 fins: entap falls before phase 5 rises
Ntap2_drive_n_data entap_drive_down tap2_master_n vss vss nmos_slvt l=20n nfin=10 asej={10*ad} adej={10*ad} psej={10*pd} pdej={10*pd} $ 10 fins: entap falls before phase 5 rises
Ntap2_feedback_n1 entap_n entap entap_n_down vss nmos_slvt l=20n nfin=1 asej={1*ad} adej={1*ad} psej={1*pd} pdej={1*pd} $ 1 fin: keeper and two gates
Ntap2_feedback_n2 entap_n_down clrtap_n vss vss nmos_slvt l=20n nfin=1 asej={1*ad} adej={1*ad} psej={1*pd} pdej={1*pd} $ 1 fin: keeper and two gates
Ntap2_feedback_p1 entap_n entap vdd vdd pmos_slvt l=20n nfin=1 asej={1*ad} adej={1*ad} psej={1*pd} pdej={1*pd} $ 1 fin: keeper and two gates
Ntap2_feedback_p2 entap_n clrtap_n vdd vdd pmos_slvt l=20n nfin=1 asej={1*ad} adej={1*ad} psej={1*pd} pdej={1*pd} $ 1 fin: keeper and two gates
Ntap2_hold_p_data entap_hold_up entap_n vdd vdd pmos_slvt l=20n nfin=1 asej={1*ad} adej={1*ad} psej={1*pd} pdej={1*pd} $ 1 fin: keeper
Ntap2_hold_p_clock entap tap_n entap_hold_up vdd pmos_slvt l=20n nfin=1 asej={1*ad} adej={1*ad} psej={1*pd} pdej={1*pd} $ 1 fin: keeper
Ntap2_hold_n_clock entap tap entap_hold_down vss nmos_slvt l=20n nfin=1 asej={1*ad} adej={1*ad} psej={1*pd} pdej={1*pd} $ 1 fin: keeper
Ntap2_hold_n_data entap_hold_down entap_n vss vss nmos_slvt l=20n nfin=1 asej={1*ad} adej={1*ad} psej={1*pd} pdej={1*pd} $ 1 fin: keeper

* acknowledge
Ntap_ack_n acktap entap_n vss vss nmos_lvt l=20n nfin=1 asej={1*ad} adej={1*ad} psej={1*pd} pdej={1*pd} $ 1 fin: logic input
Ntap_ack_p acktap entap_n vdd vdd pmos_lvt l=20n nfin=1 asej={1*ad} adej={1*ad} psej={1*pd} pdej={1*pd} $ 1 fin: logic input

* REF SIDE
* local clocks and clear
Nref_clock_n ref_n ref vss vss nmos_lvt l=20n nfin=3 asej={3*ad} adej={3*ad} psej={3*pd} pdej={3*pd} $ 3 fins: clocks both flops
Nref_clock_p ref_n ref vdd vdd pmos_lvt l=20n nfin=3 asej={3*ad} adej={3*ad} psej={3*pd} pdej={3*pd} $ 3 fins: clocks both flops
Nref_clear_n clrref_n clrref vss vss nmos_lvt l=20n nfin=1 asej={1*ad} adej={1*ad} psej={1*pd} pdej={1*pd} $ 1 fin: static
Nref_clear_p clrref_n clrref vdd vdd pmos_lvt l=20n nfin=1 asej={1*ad} adej={1*ad} psej={1*pd} pdej={1*pd} $ 1 fin: static

* request, held off while the other side is enabled
Nref_request_n1 refreq_n selref refreq_n_down vss nmos_lvt l=20n nfin=1 asej={1*ad} adej={1*ad} psej={1*pd} pdej={1*pd} $ 1 fin: asynchronous select
Nref_request_n2 refreq_n_down entap_n vss vss nmos_lvt l=20n nfin=1 asej={1*ad} adej={1*ad} psej={1*pd} pdej={1*pd} $ 1 fin: asynchronous select
Nref_request_p1 refreq_n selref vdd vdd pmos_lvt l=20n nfin=1 asej={1*ad} adej={1*ad} psej={1*pd} pdej={1*pd} $ 1 fin: asynchronous select
Nref_request_p2 refreq_n entap_n vdd vdd pmos_lvt l=20n nfin=1 asej={1*ad} adej={1*ad} psej={1*pd} pdej={1*pd} $ 1 fin: asynchronous select
Nref_request_inv_n refreq refreq_n vss vss nmos_lvt l=20n nfin=1 asej={1*ad} adej={1*ad} psej={1*pd} pdej={1*pd} $ 1 fin: asynchronous select
Nref_request_inv_p refreq refreq_n vdd vdd pmos_lvt l=20n nfin=1 asej={1*ad} adej={1*ad} psej={1*pd} pdej={1*pd} $ 1 fin: asynchronous select

* first flop
Nref1_master_pass_n ref1_master ref refreq vss nmos_lvt l=20n nfin=1 asej={1*ad} adej={1*ad} psej={1*pd} pdej={1*pd} $ 1 fin: one gate and a keeper
Nref1_master_pass_p ref1_master ref_n refreq vdd pmos_lvt l=20n nfin=1 asej={1*ad} adej={1*ad} psej={1*pd} pdej={1*pd} $ 1 fin: one gate and a keeper
Nref1_master_gate_n1 ref1_master_n ref1_master ref1_master_n_down vss nmos_lvt l=20n nfin=1 asej={1*ad} adej={1*ad} psej={1*pd} pdej={1*pd} $ 1 fin: one pass gate
Nref1_master_gate_n2 ref1_master_n_down clrref_n vss vss nmos_lvt l=20n nfin=1 asej={1*ad} adej={1*ad} psej={1*pd} pdej={1*pd} $ 1 fin: one pass gate
Nref1_master_gate_p1 ref1_master_n ref1_master vdd vdd pmos_lvt l=20n nfin=1 asej={1*ad} adej={1*ad} psej={1*pd} pdej={1*pd} $ 1 fin: one pass gate
Nref1_master_gate_p2 ref1_master_n clrref_n vdd vdd pmos_lvt l=20n nfin=1 asej={1*ad} adej={1*ad} psej={1*pd} pdej={1*pd} $ 1 fin: one pass gate
Nref1_master_hold_p_data ref1_master_hold_up ref1_master_n vdd vdd pmos_lvt l=20n nfin=1 asej={1*ad} adej={1*ad} psej={1*pd} pdej={1*pd} $ 1 fin: keeper
Nref1_master_hold_p_clock ref1_master ref ref1_master_hold_up vdd pmos_lvt l=20n nfin=1 asej={1*ad} adej={1*ad} psej={1*pd} pdej={1*pd} $ 1 fin: keeper
Nref1_master_hold_n_clock ref1_master ref_n ref1_master_hold_down vss nmos_lvt l=20n nfin=1 asej={1*ad} adej={1*ad} psej={1*pd} pdej={1*pd} $ 1 fin: keeper
Nref1_master_hold_n_data ref1_master_hold_down ref1_master_n vss vss nmos_lvt l=20n nfin=1 asej={1*ad} adej={1*ad} psej={1*pd} pdej={1*pd} $ 1 fin: keeper
Nref1_slave_pass_n ref1_slave ref_n ref1_master_n vss nmos_lvt l=20n nfin=1 asej={1*ad} adej={1*ad} psej={1*pd} pdej={1*pd} $ 1 fin: one gate and a keeper
Nref1_slave_pass_p ref1_slave ref ref1_master_n vdd pmos_lvt l=20n nfin=1 asej={1*ad} adej={1*ad} psej={1*pd} pdej={1*pd} $ 1 fin: one gate and a keeper
Nref1_slave_gate_p1 ref1_out ref1_slave ref1_out_up vdd pmos_lvt l=20n nfin=1 asej={1*ad} adej={1*ad} psej={1*pd} pdej={1*pd} $ 1 fin: one pass gate
Nref1_slave_gate_p2 ref1_out_up clrref vdd vdd pmos_lvt l=20n nfin=1 asej={1*ad} adej={1*ad} psej={1*pd} pdej={1*pd} $ 1 fin: one pass gate
Nref1_slave_gate_n1 ref1_out ref1_slave vss vss nmos_lvt l=20n nfin=1 asej={1*ad} adej={1*ad} psej={1*pd} pdej={1*pd} $ 1 fin: one pass gate
Nref1_slave_gate_n2 ref1_out clrref vss vss nmos_lvt l=20n nfin=1 asej={1*ad} adej={1*ad} psej={1*pd} pdej={1*pd} $ 1 fin: one pass gate
Nref1_slave_hold_p_data ref1_slave_hold_up ref1_out vdd vdd pmos_lvt l=20n nfin=1 asej={1*ad} adej={1*ad} psej={1*pd} pdej={1*pd} $ 1 fin: keeper
Nref1_slave_hold_p_clock ref1_slave ref_n ref1_slave_hold_up vdd pmos_lvt l=20n nfin=1 asej={1*ad} adej={1*ad} psej={1*pd} pdej={1*pd} $ 1 fin: keeper
Nref1_slave_hold_n_clock ref1_slave ref ref1_slave_hold_down vss nmos_lvt l=20n nfin=1 asej={1*ad} adej={1*ad} psej={1*pd} pdej={1*pd} $ 1 fin: keeper
Nref1_slave_hold_n_data ref1_slave_hold_down ref1_out vss vss nmos_lvt l=20n nfin=1 asej={1*ad} adej={1*ad} psej={1*pd} pdej={1*pd} $ 1 fin: keeper

* second flop
Nref2_master_pass_n ref2_master ref ref1_out vss nmos_lvt l=20n nfin=1 asej={1*ad} adej={1*ad} psej={1*pd} pdej={1*pd} $ 1 fin: one gate and a keeper
Nref2_master_pass_p ref2_master ref_n ref1_out vdd pmos_lvt l=20n nfin=1 asej={1*ad} adej={1*ad} psej={1*pd} pdej={1*pd} $ 1 fin: one gate and a keeper
Nref2_master_gate_n1 ref2_master_n ref2_master ref2_master_n_down vss nmos_lvt l=20n nfin=1 asej={1*ad} adej={1*ad} psej={1*pd} pdej={1*pd} $ 1 fin: one pass gate
Nref2_master_gate_n2 ref2_master_n_down clrref_n vss vss nmos_lvt l=20n nfin=1 asej={1*ad} adej={1*ad} psej={1*pd} pdej={1*pd} $ 1 fin: one pass gate
Nref2_master_gate_p1 ref2_master_n ref2_master vdd vdd pmos_lvt l=20n nfin=1 asej={1*ad} adej={1*ad} psej={1*pd} pdej={1*pd} $ 1 fin: one pass gate
Nref2_master_gate_p2 ref2_master_n clrref_n vdd vdd pmos_lvt l=20n nfin=1 asej={1*ad} adej={1*ad} psej={1*pd} pdej={1*pd} $ 1 fin: one pass gate
Nref2_master_hold_p_data ref2_master_hold_up ref2_master_n vdd vdd pmos_lvt l=20n nfin=1 asej={1*ad} adej={1*ad} psej={1*pd} pdej={1*pd} $ 1 fin: keeper
Nref2_master_hold_p_clock ref2_master ref ref2_master_hold_up vdd pmos_lvt l=20n nfin=1 asej={1*ad} adej={1*ad} psej={1*pd} pdej={1*pd} $ 1 fin: keeper
Nref2_master_hold_n_clock ref2_master ref_n ref2_master_hold_down vss nmos_lvt l=20n nfin=1 asej={1*ad} adej={1*ad} psej={1*pd} pdej={1*pd} $ 1 fin: keeper
Nref2_master_hold_n_data ref2_master_hold_down ref2_master_n vss vss nmos_lvt l=20n nfin=1 asej={1*ad} adej={1*ad} psej={1*pd} pdej={1*pd} $ 1 fin: keeper
Nref2_drive_p_data enref_drive_up ref2_master_n vdd vdd pmos_lvt l=20n nfin=1 asej={1*ad} adej={1*ad} psej={1*pd} pdej={1*pd} $ 1 fin: one NAND and the tap request
Nref2_drive_p_clock enref ref enref_drive_up vdd pmos_lvt l=20n nfin=1 asej={1*ad} adej={1*ad} psej={1*pd} pdej={1*pd} $ 1 fin: one NAND and the tap request
Nref2_drive_n_clock enref ref_n enref_drive_down vss nmos_lvt l=20n nfin=1 asej={1*ad} adej={1*ad} psej={1*pd} pdej={1*pd} $ 1 fin: one NAND and the tap request
Nref2_drive_n_data enref_drive_down ref2_master_n vss vss nmos_lvt l=20n nfin=1 asej={1*ad} adej={1*ad} psej={1*pd} pdej={1*pd} $ 1 fin: one NAND and the tap request
Nref2_feedback_n1 enref_n enref enref_n_down vss nmos_lvt l=20n nfin=1 asej={1*ad} adej={1*ad} psej={1*pd} pdej={1*pd} $ 1 fin: keeper and two gates
Nref2_feedback_n2 enref_n_down clrref_n vss vss nmos_lvt l=20n nfin=1 asej={1*ad} adej={1*ad} psej={1*pd} pdej={1*pd} $ 1 fin: keeper and two gates
Nref2_feedback_p1 enref_n enref vdd vdd pmos_lvt l=20n nfin=1 asej={1*ad} adej={1*ad} psej={1*pd} pdej={1*pd} $ 1 fin: keeper and two gates
Nref2_feedback_p2 enref_n clrref_n vdd vdd pmos_lvt l=20n nfin=1 asej={1*ad} adej={1*ad} psej={1*pd} pdej={1*pd} $ 1 fin: keeper and two gates
Nref2_hold_p_data enref_hold_up enref_n vdd vdd pmos_lvt l=20n nfin=1 asej={1*ad} adej={1*ad} psej={1*pd} pdej={1*pd} $ 1 fin: keeper
Nref2_hold_p_clock enref ref_n enref_hold_up vdd pmos_lvt l=20n nfin=1 asej={1*ad} adej={1*ad} psej={1*pd} pdej={1*pd} $ 1 fin: keeper
Nref2_hold_n_clock enref ref enref_hold_down vss nmos_lvt l=20n nfin=1 asej={1*ad} adej={1*ad} psej={1*pd} pdej={1*pd} $ 1 fin: keeper
Nref2_hold_n_data enref_hold_down enref_n vss vss nmos_lvt l=20n nfin=1 asej={1*ad} adej={1*ad} psej={1*pd} pdej={1*pd} $ 1 fin: keeper

* acknowledge
Nref_ack_n ackref enref_n vss vss nmos_lvt l=20n nfin=1 asej={1*ad} adej={1*ad} psej={1*pd} pdej={1*pd} $ 1 fin: logic input
Nref_ack_p ackref enref_n vdd vdd pmos_lvt l=20n nfin=1 asej={1*ad} adej={1*ad} psej={1*pd} pdej={1*pd} $ 1 fin: logic input

* CLOCK PATH
Ngate_tap_n1 tap_gated_n tap tap_gated_n_down vss nmos_slvt l=20n nfin=3 asej={3*ad} adej={3*ad} psej={3*pd} pdej={3*pd} $ 3 fins: stacked pair on the tap edge
Ngate_tap_n2 tap_gated_n_down entap vss vss nmos_slvt l=20n nfin=3 asej={3*ad} adej={3*ad} psej={3*pd} pdej={3*pd} $ 3 fins: stacked pair on the tap edge
Ngate_tap_p1 tap_gated_n tap vdd vdd pmos_slvt l=20n nfin=3 asej={3*ad} adej={3*ad} psej={3*pd} pdej={3*pd} $ 3 fins: tap edge
Ngate_tap_p2 tap_gated_n entap vdd vdd pmos_slvt l=20n nfin=1 asej={1*ad} adej={1*ad} psej={1*pd} pdej={1*pd} $ 1 fin: static input
Ngate_ref_n1 ref_gated_n ref ref_gated_n_down vss nmos_lvt l=20n nfin=2 asej={2*ad} adej={2*ad} psej={2*pd} pdej={2*pd} $ 2 fins: stacked pair, bypass only
Ngate_ref_n2 ref_gated_n_down enref vss vss nmos_lvt l=20n nfin=2 asej={2*ad} adej={2*ad} psej={2*pd} pdej={2*pd} $ 2 fins: stacked pair, bypass only
Ngate_ref_p1 ref_gated_n ref vdd vdd pmos_lvt l=20n nfin=2 asej={2*ad} adej={2*ad} psej={2*pd} pdej={2*pd} $ 2 fins: bypass edge
Ngate_ref_p2 ref_gated_n enref vdd vdd pmos_lvt l=20n nfin=1 asej={1*ad} adej={1*ad} psej={1*pd} pdej={1*pd} $ 1 fin: static input
Ngate_out_n1 out tap_gated_n out_down vss nmos_slvt l=20n nfin=4 asej={4*ad} adej={4*ad} psej={4*pd} pdej={4*pd} $ 4 fins: stacked pair into the buffer
Ngate_out_n2 out_down ref_gated_n vss vss nmos_slvt l=20n nfin=4 asej={4*ad} adej={4*ad} psej={4*pd} pdej={4*pd} $ 4 fins: stacked pair into the buffer
Ngate_out_p1 out tap_gated_n vdd vdd pmos_slvt l=20n nfin=3 asej={3*ad} adej={3*ad} psej={3*pd} pdej={3*pd} $ 3 fins: into the buffer
Ngate_out_p2 out ref_gated_n vdd vdd pmos_slvt l=20n nfin=3 asej={3*ad} adej={3*ad} psej={3*pd} pdej={3*pd} $ 3 fins: into the buffer

* WIRE LOADS
Cw_tap_n tap_n vss {0.15f*cscale*wscale}
Cw_tap_fast_n tap_fast_n vss {0.15f*cscale*wscale}
Cw_clrtap_n clrtap_n vss {0.15f*cscale*wscale}
Cw_tapreq_n tapreq_n vss {0.15f*cscale*wscale}
Cw_tapreq tapreq vss {0.15f*cscale*wscale}
Cw_tap1_master tap1_master vss {0.15f*cscale*wscale}
Cw_tap1_master_n tap1_master_n vss {0.15f*cscale*wscale}
Cw_tap1_slave tap1_slave vss {0.15f*cscale*wscale}
Cw_tap1_out tap1_out vss {0.15f*cscale*wscale}
Cw_tap2_master tap2_master vss {0.15f*cscale*wscale}
Cw_tap2_master_n tap2_master_n vss {0.15f*cscale*wscale}
Cw_entap_n entap_n vss {0.15f*cscale*wscale}
Cw_tapreq_n_down tapreq_n_down vss {0.15f*cscale*wscale}
Cw_tap1_master_n_down tap1_master_n_down vss {0.15f*cscale*wscale}
Cw_tap1_master_hold_up tap1_master_hold_up vss {0.15f*cscale*wscale}
Cw_tap1_master_hold_down tap1_master_hold_down vss {0.15f*cscale*wscale}
Cw_tap1_out_up tap1_out_up vss {0.15f*cscale*wscale}
Cw_tap1_slave_hold_up tap1_slave_hold_up vss {0.15f*cscale*wscale}
Cw_tap1_slave_hold_down tap1_slave_hold_down vss {0.15f*cscale*wscale}
Cw_tap2_master_n_down tap2_master_n_down vss {0.15f*cscale*wscale}
Cw_tap2_master_hold_up tap2_master_hold_up vss {0.15f*cscale*wscale}
Cw_tap2_master_hold_down tap2_master_hold_down vss {0.15f*cscale*wscale}
Cw_entap_drive_up entap_drive_up vss {0.15f*cscale*wscale}
Cw_entap_drive_down entap_drive_down vss {0.15f*cscale*wscale}
Cw_entap_n_down entap_n_down vss {0.15f*cscale*wscale}
Cw_entap_hold_up entap_hold_up vss {0.15f*cscale*wscale}
Cw_entap_hold_down entap_hold_down vss {0.15f*cscale*wscale}
Cw_ref_n ref_n vss {0.15f*cscale*wscale}
Cw_clrref_n clrref_n vss {0.15f*cscale*wscale}
Cw_refreq_n refreq_n vss {0.15f*cscale*wscale}
Cw_refreq refreq vss {0.15f*cscale*wscale}
Cw_ref1_master ref1_master vss {0.15f*cscale*wscale}
Cw_ref1_master_n ref1_master_n vss {0.15f*cscale*wscale}
Cw_ref1_slave ref1_slave vss {0.15f*cscale*wscale}
Cw_ref1_out ref1_out vss {0.15f*cscale*wscale}
Cw_ref2_master ref2_master vss {0.15f*cscale*wscale}
Cw_ref2_master_n ref2_master_n vss {0.15f*cscale*wscale}
Cw_enref enref vss {0.15f*cscale*wscale}
Cw_enref_n enref_n vss {0.15f*cscale*wscale}
Cw_refreq_n_down refreq_n_down vss {0.15f*cscale*wscale}
Cw_ref1_master_n_down ref1_master_n_down vss {0.15f*cscale*wscale}
Cw_ref1_master_hold_up ref1_master_hold_up vss {0.15f*cscale*wscale}
Cw_ref1_master_hold_down ref1_master_hold_down vss {0.15f*cscale*wscale}
Cw_ref1_out_up ref1_out_up vss {0.15f*cscale*wscale}
Cw_ref1_slave_hold_up ref1_slave_hold_up vss {0.15f*cscale*wscale}
Cw_ref1_slave_hold_down ref1_slave_hold_down vss {0.15f*cscale*wscale}
Cw_ref2_master_n_down ref2_master_n_down vss {0.15f*cscale*wscale}
Cw_ref2_master_hold_up ref2_master_hold_up vss {0.15f*cscale*wscale}
Cw_ref2_master_hold_down ref2_master_hold_down vss {0.15f*cscale*wscale}
Cw_enref_drive_up enref_drive_up vss {0.15f*cscale*wscale}
Cw_enref_drive_down enref_drive_down vss {0.15f*cscale*wscale}
Cw_enref_n_down enref_n_down vss {0.15f*cscale*wscale}
Cw_enref_hold_up enref_hold_up vss {0.15f*cscale*wscale}
Cw_enref_hold_down enref_hold_down vss {0.15f*cscale*wscale}
Cw_tap_gated_n tap_gated_n vss {0.15f*cscale*wscale}
Cw_ref_gated_n ref_gated_n vss {0.15f*cscale*wscale}
Cw_tap_gated_n_down tap_gated_n_down vss {0.15f*cscale*wscale}
Cw_ref_gated_n_down ref_gated_n_down vss {0.15f*cscale*wscale}
Cw_out_down out_down vss {0.15f*cscale*wscale}
.ends
