* LEVEL SHIFTER
* The cross-coupled pull-ups are weak, long-channel rvt devices, because the
* input pair sees only VREG (0.28 V at the bottom of the window) against a full
* VDD gate drive at ff_cold.
.subckt levelshift ina inb outa outb vdd vss
.param ad=7.3e-16 pd=5.4e-8
Nina xa ina vss vss nmos_slvt l=20n nfin=24 asej={24*ad} adej={24*ad} psej={24*pd} pdej={24*pd} $ 24 fins: flips the latch from a 0.28 V swing at ff_cold
Ninb xb inb vss vss nmos_slvt l=20n nfin=24 asej={24*ad} adej={24*ad} psej={24*pd} pdej={24*pd} $ same as the other side
Nlatcha xa xb vdd vdd pmos_rvt l=40n nfin=2 asej={2*ad} adej={2*ad} psej={2*pd} pdej={2*pd} $ weakest pull-up that still follows 11 GHz
Nlatchb xb xa vdd vdd pmos_rvt l=40n nfin=2 asej={2*ad} adej={2*ad} psej={2*pd} pdej={2*pd} $ same as the other side

* output inverters
Nbufa_p outa xa vdd vdd pmos_lvt l=20n nfin=8 asej={8*ad} adej={8*ad} psej={8*pd} pdej={8*pd} $ drives a phase gate, a clock input and 1 fF
Nbufa_n outa xa vss vss nmos_lvt l=20n nfin=4 asej={4*ad} adej={4*ad} psej={4*pd} pdej={4*pd} $ half the pull-up: xa falls fast, rises slowly
Nbufb_p outb xb vdd vdd pmos_lvt l=20n nfin=8 asej={8*ad} adej={8*ad} psej={8*pd} pdej={8*pd} $ same as the other side
Nbufb_n outb xb vss vss nmos_lvt l=20n nfin=4 asej={4*ad} adej={4*ad} psej={4*pd} pdej={4*pd} $ same as the other side
Cw_xa xa vss {0.15f*cscale*wscale}
Cw_xb xb vss {0.15f*cscale*wscale}
.ends levelshift

.subckt taps r0 r1 r2 r3 r4 r5 r6 r7 t0 t1 t2 t3 t4 t5 t6 t7 vdd vss
xshift0 r0 r4 t0 t4 vdd vss levelshift
xshift1 r1 r5 t1 t5 vdd vss levelshift
xshift2 r2 r6 t2 t6 vdd vss levelshift
xshift3 r3 r7 t3 t7 vdd vss levelshift
.ends taps
