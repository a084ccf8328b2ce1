.subckt phasegate clk en out vdd vss
.param ad=7.3e-16 pd=5.4e-8

* ENABLE LATCH
* The latch is open while clk is low. It shuts fully one inverter after clk
* rises, so en must not change within that time of a rising clk.
Nclock_n clk_n clk vss vss nmos_slvt l=20n nfin=1 asej={1*ad} adej={1*ad} psej={1*pd} pdej={1*pd} $ 1 fin: one pass gate, short delay
Nclock_p clk_n clk vdd vdd pmos_slvt l=20n nfin=1 asej={1*ad} adej={1*ad} psej={1*pd} pdej={1*pd} $ 1 fin: one pass gate, short delay
Nlatch_pass_n latch clk_n en vss nmos_slvt l=20n nfin=1 asej={1*ad} adej={1*ad} psej={1*pd} pdej={1*pd} $ 1 fin: light load on entap
Nlatch_pass_p latch clk en vdd pmos_slvt l=20n nfin=1 asej={1*ad} adej={1*ad} psej={1*pd} pdej={1*pd} $ 1 fin: light load on entap

* keepers
* The low keeper returns to the NAND stack, which is grounded only while clk
* is high, so it never fights the pass gate.
Nlatch_hold_up latch out_n vdd vdd pmos_rvt l=80n nfin=1 asej={1*ad} adej={1*ad} psej={1*pd} pdej={1*pd} $ long channel: weak keeper
Nlatch_hold_down latch out_n out_n_down vss nmos_rvt l=80n nfin=1 asej={1*ad} adej={1*ad} psej={1*pd} pdej={1*pd} $ long channel: small dip while out_n lags clk

* STOPPED-CLOCK CLEAR
* A clock that stops high keeps the latch shut, so the output would stay high
* after en falls. stuck charges through a weak device while clk is high and
* resets in every low phase, so only a clock held high for over about 1.5 ns
* clears the latch. A running clock takes en through the latch in its low
* phase. Nothing hangs on en, because the clock switch holds it dynamically.
Nstuck_up stuck clk_n vdd vdd pmos_rvt l=80n nfin=1 asej={1*ad} adej={1*ad} psej={1*pd} pdej={1*pd} $ long channel: weak, a running high phase moves stuck by about 20 mV
Nstuck_reset stuck clk_n vss vss nmos_slvt l=20n nfin=1 asej={1*ad} adej={1*ad} psej={1*pd} pdej={1*pd} $ 1 fin: empties stuck within a low phase
Cstuck stuck vss {30f*cscale}
Nstuck_clear latch stuck vss vss nmos_slvt l=20n nfin=1 asej={1*ad} adej={1*ad} psej={1*pd} pdej={1*pd} $ 1 fin: beats the 80 nm keeper

* GATED OUTPUT
Ngate_n1 out_n latch out_n_down vss nmos_slvt l=20n nfin=2 asej={2*ad} adej={2*ad} psej={2*pd} pdej={2*pd} $ 2 fins: stacked pair
Ngate_n2 out_n_down clk vss vss nmos_slvt l=20n nfin=2 asej={2*ad} adej={2*ad} psej={2*pd} pdej={2*pd} $ 2 fins: stacked pair
Ngate_p1 out_n clk vdd vdd pmos_slvt l=20n nfin=2 asej={2*ad} adej={2*ad} psej={2*pd} pdej={2*pd} $ 2 fins: output inverter
Ngate_p2 out_n latch vdd vdd pmos_slvt l=20n nfin=1 asej={1*ad} adej={1*ad} psej={1*pd} pdej={1*pd} $ 1 fin: static input
Noutput_n out out_n vss vss nmos_slvt l=20n nfin=3 asej={3*ad} adej={3*ad} psej={3*pd} pdej={3*pd} $ 3 fins: the NAND's stacked pull-down is slow, so a 2-fin pull-down left PH 1.5% long
Noutput_p out out_n vdd vdd pmos_slvt l=20n nfin=3 asej={3*ad} adej={3*ad} psej={3*pd} pdej={3*pd} $ 3 fins: 2 fF pin

* WIRE LOADS
Cw_clk_n clk_n vss {0.15f*cscale*wscale}
Cw_latch latch vss {0.15f*cscale*wscale}
Cw_out_n out_n vss {0.15f*cscale*wscale}
Cw_out_n_down out_n_down vss {0.15f*cscale*wscale}
.ends
