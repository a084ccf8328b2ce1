.subckt div2 clk q vdd vss
.param ad=7.3e-16 pd=5.4e-8

* INPUT LATCH
Ndatap stack qb vdd vdd pmos_lvt l=20n nfin=1 asej={1*ad} adej={1*ad} psej={1*pd} pdej={1*pd} $ 1 fin: node latch has a whole clock-low phase to rise
Nclkp latch clk stack vdd pmos_lvt l=20n nfin=1 asej={1*ad} adej={1*ad} psej={1*pd} pdej={1*pd} $ 1 fin: clock pin load kept small
Ndatan latch qb vss vss nmos_lvt l=20n nfin=1 asej={1*ad} adej={1*ad} psej={1*pd} pdej={1*pd} $ 1 fin: matches the pull-up pair

* PRECHARGE STAGE
Nprep eval clk vdd vdd pmos_lvt l=20n nfin=1 asej={1*ad} adej={1*ad} psej={1*pd} pdej={1*pd} $ 1 fin: clock pin load kept small
Nevaln eval latch foot vss nmos_lvt l=20n nfin=2 asej={2*ad} adej={2*ad} psej={2*pd} pdej={2*pd} $ 2 fins: eval must fall before the output stage pulls qb down
Nfootn foot clk vss vss nmos_lvt l=20n nfin=1 asej={1*ad} adej={1*ad} psej={1*pd} pdej={1*pd} $ 1 fin: clock pin load kept small

* OUTPUT STAGE
Noutp qb eval vdd vdd pmos_lvt l=20n nfin=1 asej={1*ad} adej={1*ad} psej={1*pd} pdej={1*pd} $ 1 fin: drives two gates of feedback and the buffer
Nclkn qb clk tail vss nmos_lvt l=20n nfin=1 asej={1*ad} adej={1*ad} psej={1*pd} pdej={1*pd} $ 1 fin: clock pin load kept small
Noutn tail eval vss vss nmos_lvt l=20n nfin=1 asej={1*ad} adej={1*ad} psej={1*pd} pdej={1*pd} $ 1 fin: in series with the clock device

* OUTPUT BUFFER
Nbuf1n qn qb vss vss nmos_lvt l=20n nfin=1 asej={1*ad} adej={1*ad} psej={1*pd} pdej={1*pd} $ 1 fin: light load on the dynamic node qb
Nbuf1p qn qb vdd vdd pmos_lvt l=20n nfin=1 asej={1*ad} adej={1*ad} psej={1*pd} pdej={1*pd} $ 1 fin: light load on the dynamic node qb
Nbuf2n q qn vss vss nmos_lvt l=20n nfin=4 asej={4*ad} adej={4*ad} psej={4*pd} pdej={4*pd} $ 4 fins: drives the counter clock net (18 fins and 1 fF)
Nbuf2p q qn vdd vdd pmos_lvt l=20n nfin=4 asej={4*ad} adej={4*ad} psej={4*pd} pdej={4*pd} $ 4 fins: drives the counter clock net (18 fins and 1 fF)

* WIRING
Cw_stack stack vss {0.15f*cscale*wscale}
Cw_latch latch vss {0.15f*cscale*wscale}
Cw_eval eval vss {0.15f*cscale*wscale}
Cw_foot foot vss {0.15f*cscale*wscale}
Cw_qb qb vss {0.15f*cscale*wscale}
Cw_tail tail vss {0.15f*cscale*wscale}
Cw_qn qn vss {0.15f*cscale*wscale}
.ends div2
