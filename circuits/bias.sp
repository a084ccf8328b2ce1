.subckt bias ibias en vbn vbpcp vbncp vdd vss
.param ad=7.3e-16 pd=5.4e-8

* ENABLE
Nenbp enb en vdd vdd pmos_lvt l=20n nfin=1 asej={1*ad} adej={1*ad} psej={1*pd} pdej={1*pd} $ 1 fin: static control
Nenbn enb en vss vss nmos_lvt l=20n nfin=1 asej={1*ad} adej={1*ad} psej={1*pd} pdej={1*pd} $ 1 fin: static control

* VBN REFERENCE
Nibsw ibias en vbn vss nmos_lvt l=20n nfin=4 asej={4*ad} adej={4*ad} psej={4*pd} pdej={4*pd} $ 4 fins: 30 to 60 mV at 10 uA, blocks IBIAS in power-down
Nvbn vbn vbn vss vss nmos_lvt l=40n nfin=4 asej={4*ad} adej={4*ad} psej={4*pd} pdej={4*pd} $ shared reference: 10 uA in 4 fins, every tail copies it
Nvbnoff vbn enb vss vss nmos_lvt l=20n nfin=1 asej={1*ad} adej={1*ad} psej={1*pd} pdej={1*pd} $ 1 fin: pull-down only

* VDD DIVIDER
* Rref carries 3/7 of VDD, so Icp follows VDD/rscale and Icp times the filter
* resistor ignores rscale. The divider is switched at its top because a tap
* left floating at VDD in power-down opens a path through the OTA input pair.
Ndivsw divtop enb vdd vdd pmos_lvt l=20n nfin=2 asej={2*ad} adej={2*ad} psej={2*pd} pdej={2*pd} $ 2 fins: 0.25 uA, drop under 1 mV
Rdivtop divtop tap {300k*rscale}
Rdivbot tap vss {400k*rscale}

* REFERENCE CURRENT LOOP
Rref vdd sense {30k*rscale}
Nref sense vbncp vss vss nmos_lvt l=40n nfin=8 asej={8*ad} adej={8*ad} psej={8*pd} pdej={8*pd} $ 4 pump units: 10 uA at Vds near mid-window
Nreftail reftail vbn vss vss nmos_lvt l=40n nfin=4 asej={4*ad} adej={4*ad} psej={4*pd} pdej={4*pd} $ 10 uA tail from vbn
Nrefinp refmir sense reftail vss nmos_lvt l=40n nfin=4 asej={4*ad} adej={4*ad} psej={4*pd} pdej={4*pd} $ lvt keeps the tail node low so the output can reach 0.29 V
Nrefinn vbncp tap reftail vss nmos_lvt l=40n nfin=4 asej={4*ad} adej={4*ad} psej={4*pd} pdej={4*pd} $ matches Nrefinp
Nrefldp refmir refmir vdd vdd pmos_lvt l=40n nfin=2 asej={2*ad} adej={2*ad} psej={2*pd} pdej={2*pd} $ 2 fins: 5 uA load
Nrefldn vbncp refmir vdd vdd pmos_lvt l=40n nfin=2 asej={2*ad} adej={2*ad} psej={2*pd} pdej={2*pd} $ matches Nrefldp
Cvbncp vbncp vss {1p*cscale} $ dominant pole of the loop
Nvbncpoff vbncp enb vss vss nmos_lvt l=20n nfin=1 asej={1*ad} adej={1*ad} psej={1*pd} pdej={1*pd} $ 1 fin: pull-down only

* PMOS GATE BIAS
* The pump servo sums a trim current into vbpcp, so this diode is kept at one
* unit to leave the servo enough range.
Nvbpmir vbpcp vbncp vss vss nmos_lvt l=40n nfin=2 asej={2*ad} adej={2*ad} psej={2*pd} pdej={2*pd} $ 1 pump unit: 2.5 uA
Nvbpdio vbpcp vbpcp vdd vdd pmos_lvt l=40n nfin=4 asej={4*ad} adej={4*ad} psej={4*pd} pdej={4*pd} $ 1 up unit
Nvbpcpoff vbpcp en vdd vdd pmos_lvt l=20n nfin=1 asej={1*ad} adej={1*ad} psej={1*pd} pdej={1*pd} $ 1 fin: pull-up only

* WIRE LOADS
Cw_enb enb vss {0.15f*cscale*wscale}
Cw_tap tap vss {0.15f*cscale*wscale}
Cw_divtop divtop vss {0.15f*cscale*wscale}
Cw_sense sense vss {0.15f*cscale*wscale}
Cw_reftail reftail vss {0.15f*cscale*wscale}
Cw_refmir refmir vss {0.15f*cscale*wscale}
.ends
