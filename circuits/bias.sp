.subckt bias ibias en vbn vbpcp vbncp vdd vss
.param ad=7.3e-16 pd=5.4e-8

* ENABLE
Nenbp enb en vdd vdd pmos_lvt l=20n nfin=1 asej={1*ad} adej={1*ad} psej={1*pd} pdej={1*pd} $ 1 fin: static control
Nenbn enb en vss vss nmos_lvt l=20n nfin=1 asej={1*ad} adej={1*ad} psej={1*pd} pdej={1*pd} $ 1 fin: static control

* VBN REFERENCE
* The switch has only VDD - vbn of gate drive, 0.31 V at ss, -40 C, 0.665 V. An
* lvt switch needed the pin at 1.82 V there, which a PMOS source cannot give.
Nibsw ibias en vbn vss nmos_slvt l=20n nfin=8 asej={8*ad} adej={8*ad} psej={8*pd} pdej={8*pd} $ 8 fins slvt: about 20 mV at 10 uA, blocks IBIAS in power-down
Nvbn vbn vbn vss vss nmos_lvt l=40n nfin=4 asej={4*ad} adej={4*ad} psej={4*pd} pdej={4*pd} $ shared reference: 10 uA in 4 fins, every tail copies it
Nvbnoff vbn enb vss vss nmos_lvt l=20n nfin=1 asej={1*ad} adej={1*ad} psej={1*pd} pdej={1*pd} $ 1 fin: pull-down only

* VDD DIVIDER
* Rref carries 0.4 of VDD, so Icp follows VDD/rscale and Icp times the filter
* resistor ignores rscale. The divider is switched at its top because a tap
* left floating at VDD in power-down opens a path through the OTA input pair.
Ndivsw divtop enb vdd vdd pmos_lvt l=20n nfin=2 asej={2*ad} adej={2*ad} psej={2*pd} pdej={2*pd} $ 2 fins: 1 uA, drop under 1 mV
Rdivtop divtop tap {420k*rscale}
Rdivbot tap vss {280k*rscale}

* REFERENCE CURRENT LOOP
* Rdrop lifts the drain of Nref to where the up sources sit in the middle of
* the window, so the sources copy its current at the same drain voltage.
Nref refd vbpcp vdd vdd pmos_lvt l=100n nfin=2 asej={2*ad} adej={2*ad} psej={2*pd} pdej={2*pd} $ 2 up units: 10 uA
Rdrop refd sense {13k*rscale}
Rref sense vss {26.7k*rscale}
Ntailbias tailbias vbn vss vss nmos_lvt l=40n nfin=4 asej={4*ad} adej={4*ad} psej={4*pd} pdej={4*pd} $ 10 uA from vbn
Ntaildio tailbias tailbias vdd vdd pmos_lvt l=40n nfin=4 asej={4*ad} adej={4*ad} psej={4*pd} pdej={4*pd} $ 4 fins: gate bias of the pmos tail
Nreftail reftail tailbias vdd vdd pmos_lvt l=40n nfin=4 asej={4*ad} adej={4*ad} psej={4*pd} pdej={4*pd} $ 10 uA tail
Nrefinp refmir tap reftail vdd pmos_slvt l=40n nfin=4 asej={4*ad} adej={4*ad} psej={4*pd} pdej={4*pd} $ pmos pair: the inputs sit at 0.28 V
Nrefinn refout sense reftail vdd pmos_slvt l=40n nfin=4 asej={4*ad} adej={4*ad} psej={4*pd} pdej={4*pd} $ matches Nrefinp
Nrefldp refmir refmir vss vss nmos_lvt l=40n nfin=2 asej={2*ad} adej={2*ad} psej={2*pd} pdej={2*pd} $ 2 fins: 5 uA load
Nrefldn refout refmir vss vss nmos_lvt l=40n nfin=2 asej={2*ad} adej={2*ad} psej={2*pd} pdej={2*pd} $ matches Nrefldp
Crefout refout vss {0.2p*cscale} $ dominant pole of the loop, small enough to settle in 20 ns
Nrefoff refout enb vss vss nmos_lvt l=20n nfin=1 asej={1*ad} adej={1*ad} psej={1*pd} pdej={1*pd} $ 1 fin: pull-down only

* PMOS GATE BIAS
* The loop sets vbpcp through a diode, so its output stays near an nmos gate
* voltage. At ss_hot vbpcp sits near 0.1 V, below what the amplifier could drive.
Nvbpset vbpcp refout vss vss nmos_lvt l=40n nfin=4 asej={4*ad} adej={4*ad} psej={4*pd} pdej={4*pd} $ 4 fins: sinks the diode current with 0.1 V across it
Nvbpdio vbpcp vbpcp vdd vdd pmos_lvt l=100n nfin=1 asej={1*ad} adej={1*ad} psej={1*pd} pdej={1*pd} $ 1 up unit
Nvbpcpoff vbpcp en vdd vdd pmos_lvt l=20n nfin=1 asej={1*ad} adej={1*ad} psej={1*pd} pdej={1*pd} $ 1 fin: pull-up only

* NMOS GATE BIAS
* The pump's servo drives vbncp, so the bias only clears it in power-down.
Nvbncpoff vbncp enb vss vss nmos_lvt l=20n nfin=1 asej={1*ad} adej={1*ad} psej={1*pd} pdej={1*pd} $ 1 fin: pull-down only

* WIRE LOADS
Cw_enb enb vss {0.15f*cscale*wscale}
Cw_tap tap vss {0.15f*cscale*wscale}
Cw_divtop divtop vss {0.15f*cscale*wscale}
Cw_sense sense vss {0.15f*cscale*wscale}
Cw_refd refd vss {0.15f*cscale*wscale}
Cw_tailbias tailbias vss {0.15f*cscale*wscale}
Cw_reftail reftail vss {0.15f*cscale*wscale}
Cw_refmir refmir vss {0.15f*cscale*wscale}
Cw_refout refout vss {0.15f*cscale*wscale}
.ends
