.subckt switchload clk vdd vss
.param ad=7.3e-16 pd=5.4e-8

* CLOCK GATES OF THE CLOCK SWITCH'S TAP SIDE
* Gates of one kind are merged into one device, with drain, source and bulk on
* the rail the device turns on from. Most of the switch's tap gates sit in
* stacks and carry less than their full channel charge, so the slvt devices
* have about 80 percent of the switch's fins, which gives a tap the same delay
* as the switch's own pin in the spacing bench.
Nlvtn vss clk vss vss nmos_lvt l=20n nfin=4 asej={4*ad} adej={4*ad} psej={4*pd} pdej={4*pd} $ Ntap1_master_clock, Ntap1_eval_reset and Ntap2_master_clock
Nslvtn vss clk vss vss nmos_slvt l=20n nfin=4 asej={4*ad} adej={4*ad} psej={4*pd} pdej={4*pd} $ Ntap2_eval_reset and Ngate_tap_n1, 5 fins in the switch
Nlvtp vdd clk vdd vdd pmos_lvt l=20n nfin=3 asej={3*ad} adej={3*ad} psej={3*pd} pdej={3*pd} $ Ntap1_eval_clock and Ntap1_slave_clock
Nslvtp vdd clk vdd vdd pmos_slvt l=20n nfin=14 asej={14*ad} adej={14*ad} psej={14*pd} pdej={14*pd} $ Ntap2_eval_clock, Ntap2_out_clock and Ngate_tap_p1, 19 fins in the switch
.ends switchload
