.subckt refrx ref out vdd vss
.param ad=7.3e-16 pd=5.4e-8

* INPUT STAGE
Ninn mid ref vss vss nmos_lvt l=20n nfin=2 asej={2*ad} adej={2*ad} psej={2*pd} pdej={2*pd} $ 2 fins: about 0.25 fF at the pin, drives only the output stage
Ninp mid ref vdd vdd pmos_lvt l=20n nfin=2 asej={2*ad} adej={2*ad} psej={2*pd} pdej={2*pd} $ 2 fins: about 0.25 fF at the pin, drives only the output stage

* OUTPUT STAGE
Noutn out mid vss vss nmos_lvt l=20n nfin=4 asej={4*ad} adej={4*ad} psej={4*pd} pdej={4*pd} $ 4 fins: 11 ps edge into the PFD, two switch inputs and 1 fF
Noutp out mid vdd vdd pmos_lvt l=20n nfin=4 asej={4*ad} adej={4*ad} psej={4*pd} pdej={4*pd} $ 4 fins: 11 ps edge into the PFD, two switch inputs and 1 fF

* WIRING
Cw_mid mid vss {0.15f*cscale*wscale}
.ends refrx
