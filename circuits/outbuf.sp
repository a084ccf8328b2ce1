.subckt outbuf in out vdd vss
.param ad=7.3e-16 pd=5.4e-8

Nfirst_n mid in vss vss nmos_slvt l=20n nfin=4 asej={4*ad} adej={4*ad} psej={4*pd} pdej={4*pd} $ 4 fins: fanout of four to the last stage
Nfirst_p mid in vdd vdd pmos_slvt l=20n nfin=5 asej={5*ad} adej={5*ad} psej={5*pd} pdej={5*pd} $ 5 fins: one more than the NMOS, balances the delays
Nlast_n out mid vss vss nmos_slvt l=20n nfin=14 asej={14*ad} adej={14*ad} psej={14*pd} pdej={14*pd} $ 14 fins: 16 ps fall into 11 fF at tt
Nlast_p out mid vdd vdd pmos_slvt l=20n nfin=17 asej={17*ad} adej={17*ad} psej={17*pd} pdej={17*pd} $ 17 fins: matches the fall time

* WIRE LOADS
Cw_mid mid vss {0.15f*cscale*wscale}
.ends
