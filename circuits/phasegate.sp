.subckt phasegate clk en out vdd vss
.param ad=7.3e-16 pd=5.4e-8

* The latch and the NAND run on clk delayed by two inverters. This moves the
* sampling point later, so an enable launched as phase 0 falls settles before
* the phase 5 edge at ss_hot and still comes after the phase 4 edge at ff_cold.

* clock buffer
Nclock_n clk_n clk vss vss nmos_slvt l=20n nfin=3 asej={3*ad} adej={3*ad} psej={3*pd} pdej={3*pd} $ 3 fins: sets the sampling delay
Nclock_p clk_n clk vdd vdd pmos_slvt l=20n nfin=3 asej={3*ad} adej={3*ad} psej={3*pd} pdej={3*pd} $ 3 fins: sets the sampling delay
Nclock_delayed_n clk_d clk_n vss vss nmos_slvt l=20n nfin=2 asej={2*ad} adej={2*ad} psej={2*pd} pdej={2*pd} $ 2 fins: NAND and latch clocks
Nclock_delayed_p clk_d clk_n vdd vdd pmos_slvt l=20n nfin=2 asej={2*ad} adej={2*ad} psej={2*pd} pdej={2*pd} $ 2 fins: NAND and latch clocks

* enable latch, open while clk is low
Nlatch_pass_n latch clk_n en vss nmos_slvt l=20n nfin=1 asej={1*ad} adej={1*ad} psej={1*pd} pdej={1*pd} $ 1 fin: light load on entap
Nlatch_pass_p latch clk_d en vdd pmos_slvt l=20n nfin=1 asej={1*ad} adej={1*ad} psej={1*pd} pdej={1*pd} $ 1 fin: light load on entap
Nlatch_inv_n latch_n latch vss vss nmos_slvt l=20n nfin=1 asej={1*ad} adej={1*ad} psej={1*pd} pdej={1*pd} $ 1 fin: keeper loop only
Nlatch_inv_p latch_n latch vdd vdd pmos_slvt l=20n nfin=1 asej={1*ad} adej={1*ad} psej={1*pd} pdej={1*pd} $ 1 fin: keeper loop only
Nlatch_hold_p_data latch_hold_up latch_n vdd vdd pmos_slvt l=20n nfin=1 asej={1*ad} adej={1*ad} psej={1*pd} pdej={1*pd} $ 1 fin: keeper
Nlatch_hold_p_clock latch clk_n latch_hold_up vdd pmos_slvt l=20n nfin=1 asej={1*ad} adej={1*ad} psej={1*pd} pdej={1*pd} $ 1 fin: keeper
Nlatch_hold_n_clock latch clk_d latch_hold_down vss nmos_slvt l=20n nfin=1 asej={1*ad} adej={1*ad} psej={1*pd} pdej={1*pd} $ 1 fin: keeper
Nlatch_hold_n_data latch_hold_down latch_n vss vss nmos_slvt l=20n nfin=1 asej={1*ad} adej={1*ad} psej={1*pd} pdej={1*pd} $ 1 fin: keeper

* gated output
Noutput_gate_n1 out_n clk_d out_n_down vss nmos_slvt l=20n nfin=2 asej={2*ad} adej={2*ad} psej={2*pd} pdej={2*pd} $ 2 fins: stacked pair
Noutput_gate_n2 out_n_down latch vss vss nmos_slvt l=20n nfin=2 asej={2*ad} adej={2*ad} psej={2*pd} pdej={2*pd} $ 2 fins: stacked pair
Noutput_gate_p1 out_n clk_d vdd vdd pmos_slvt l=20n nfin=2 asej={2*ad} adej={2*ad} psej={2*pd} pdej={2*pd} $ 2 fins: output inverter
Noutput_gate_p2 out_n latch vdd vdd pmos_slvt l=20n nfin=1 asej={1*ad} adej={1*ad} psej={1*pd} pdej={1*pd} $ 1 fin: static input
Noutput_n out out_n vss vss nmos_slvt l=20n nfin=2 asej={2*ad} adej={2*ad} psej={2*pd} pdej={2*pd} $ 2 fins: 2 fF pin
Noutput_p out out_n vdd vdd pmos_slvt l=20n nfin=3 asej={3*ad} adej={3*ad} psej={3*pd} pdej={3*pd} $ 3 fins: 2 fF pin, weaker PMOS

* WIRE LOADS
Cw_clk_n clk_n vss {0.15f*cscale*wscale}
Cw_clk_d clk_d vss {0.15f*cscale*wscale}
Cw_latch latch vss {0.15f*cscale*wscale}
Cw_latch_n latch_n vss {0.15f*cscale*wscale}
Cw_out_n out_n vss {0.15f*cscale*wscale}
Cw_latch_hold_up latch_hold_up vss {0.15f*cscale*wscale}
Cw_latch_hold_down latch_hold_down vss {0.15f*cscale*wscale}
Cw_out_n_down out_n_down vss {0.15f*cscale*wscale}
.ends
