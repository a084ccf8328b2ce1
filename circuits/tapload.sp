.subckt tapload clk vdd vss
.param ad=7.3e-16 pd=5.4e-8

* CLOCK GATES OF DIV2
* Nclkp and Nclkn sit in series with a device that is often off, so in div2 each
* shows about half of its channel charge. Tying one of them on and the other off
* gives the same total (within 4 percent at tt).
Nclkp vdd clk vdd vdd pmos_lvt l=20n nfin=1 asej={1*ad} adej={1*ad} psej={1*pd} pdej={1*pd} $ 1 fin: copy of div2 Nclkp, tied on
Nprep vdd clk vdd vdd pmos_lvt l=20n nfin=1 asej={1*ad} adej={1*ad} psej={1*pd} pdej={1*pd} $ 1 fin: copy of div2 Nprep
Nfootn vss clk vss vss nmos_lvt l=20n nfin=1 asej={1*ad} adej={1*ad} psej={1*pd} pdej={1*pd} $ 1 fin: copy of div2 Nfootn
Nclkn vdd clk vdd vss nmos_lvt l=20n nfin=1 asej={1*ad} adej={1*ad} psej={1*pd} pdej={1*pd} $ 1 fin: copy of div2 Nclkn, tied off
.ends tapload
