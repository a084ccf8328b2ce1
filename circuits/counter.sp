.subckt counter clk msel0 msel1 restart fb vdd vss
.param ad=7.3e-16 pd=5.4e-8

* SELECT DECODE
Nmsel0nn msel0n msel0 vss vss nmos_lvt l=20n nfin=1 asej={1*ad} adej={1*ad} psej={1*pd} pdej={1*pd} $ 1 fin: static level
Nmsel0np msel0n msel0 vdd vdd pmos_lvt l=20n nfin=1 asej={1*ad} adej={1*ad} psej={1*pd} pdej={1*pd} $ 1 fin: static level
Nmsel1nn msel1n msel1 vss vss nmos_lvt l=20n nfin=1 asej={1*ad} adej={1*ad} psej={1*pd} pdej={1*pd} $ 1 fin: static level
Nmsel1np msel1n msel1 vdd vdd pmos_lvt l=20n nfin=1 asej={1*ad} adej={1*ad} psej={1*pd} pdej={1*pd} $ 1 fin: static level

* FEEDBACK GATE
* d1 = not(restart + msel1*(q4 + q3*x) + msel1n*(q3 + q2*x)) with x = msel0n + q1n.
* The q1n term matters only for the even ratios. It breaks the parasitic cycles of
* a plain Johnson counter, so a counter upset or started in a bad state recovers.
* Restart acts through d1 and needs four clk edges to clear the chain. After it
* falls, fb rises on the first clk edge.
Nrstn d1 restart vss vss nmos_lvt l=20n nfin=1 asej={1*ad} adej={1*ad} psej={1*pd} pdej={1*pd} $ 1 fin: only holds d1 low
Nhin d1 msel1 nhi vss nmos_lvt l=20n nfin=2 asej={2*ad} adej={2*ad} psej={2*pd} pdej={2*pd} $ 2 fins: up to three in series pull d1 down
Nhiq4n nhi q4 vss vss nmos_lvt l=20n nfin=2 asej={2*ad} adej={2*ad} psej={2*pd} pdej={2*pd} $ 2 fins: up to three in series pull d1 down
Nhiq3n nhi q3 nhix vss nmos_lvt l=20n nfin=2 asej={2*ad} adej={2*ad} psej={2*pd} pdej={2*pd} $ 2 fins: up to three in series pull d1 down
Nhiseln nhix msel0n vss vss nmos_lvt l=20n nfin=2 asej={2*ad} adej={2*ad} psej={2*pd} pdej={2*pd} $ 2 fins: up to three in series pull d1 down
Nhiq1n nhix q1n vss vss nmos_lvt l=20n nfin=2 asej={2*ad} adej={2*ad} psej={2*pd} pdej={2*pd} $ 2 fins: up to three in series pull d1 down
Nlon d1 msel1n nlo vss nmos_lvt l=20n nfin=2 asej={2*ad} adej={2*ad} psej={2*pd} pdej={2*pd} $ 2 fins: up to three in series pull d1 down
Nloq3n nlo q3 vss vss nmos_lvt l=20n nfin=2 asej={2*ad} adej={2*ad} psej={2*pd} pdej={2*pd} $ 2 fins: up to three in series pull d1 down
Nloq2n nlo q2 nlox vss nmos_lvt l=20n nfin=2 asej={2*ad} adej={2*ad} psej={2*pd} pdej={2*pd} $ 2 fins: up to three in series pull d1 down
Nloseln nlox msel0n vss vss nmos_lvt l=20n nfin=2 asej={2*ad} adej={2*ad} psej={2*pd} pdej={2*pd} $ 2 fins: up to three in series pull d1 down
Nloq1n nlox q1n vss vss nmos_lvt l=20n nfin=2 asej={2*ad} adej={2*ad} psej={2*pd} pdej={2*pd} $ 2 fins: up to three in series pull d1 down
Nrstp prst restart vdd vdd pmos_lvt l=20n nfin=3 asej={3*ad} adej={3*ad} psej={3*pd} pdej={3*pd} $ 3 fins: up to five in series pull d1 up
Nhip prst msel1 pmid vdd pmos_lvt l=20n nfin=3 asej={3*ad} adej={3*ad} psej={3*pd} pdej={3*pd} $ 3 fins: up to five in series pull d1 up
Nhiq4p prst q4 phi vdd pmos_lvt l=20n nfin=3 asej={3*ad} adej={3*ad} psej={3*pd} pdej={3*pd} $ 3 fins: up to five in series pull d1 up
Nhiq3p phi q3 pmid vdd pmos_lvt l=20n nfin=3 asej={3*ad} adej={3*ad} psej={3*pd} pdej={3*pd} $ 3 fins: up to five in series pull d1 up
Nhiselp phi msel0n phix vdd pmos_lvt l=20n nfin=3 asej={3*ad} adej={3*ad} psej={3*pd} pdej={3*pd} $ 3 fins: up to five in series pull d1 up
Nhiq1p phix q1n pmid vdd pmos_lvt l=20n nfin=3 asej={3*ad} adej={3*ad} psej={3*pd} pdej={3*pd} $ 3 fins: up to five in series pull d1 up
Nlop pmid msel1n d1 vdd pmos_lvt l=20n nfin=3 asej={3*ad} adej={3*ad} psej={3*pd} pdej={3*pd} $ 3 fins: up to five in series pull d1 up
Nloq3p pmid q3 plo vdd pmos_lvt l=20n nfin=3 asej={3*ad} adej={3*ad} psej={3*pd} pdej={3*pd} $ 3 fins: up to five in series pull d1 up
Nloq2p plo q2 d1 vdd pmos_lvt l=20n nfin=3 asej={3*ad} adej={3*ad} psej={3*pd} pdej={3*pd} $ 3 fins: up to five in series pull d1 up
Nloselp plo msel0n plox vdd pmos_lvt l=20n nfin=3 asej={3*ad} adej={3*ad} psej={3*pd} pdej={3*pd} $ 3 fins: up to five in series pull d1 up
Nloq1p plox q1n d1 vdd pmos_lvt l=20n nfin=3 asej={3*ad} adej={3*ad} psej={3*pd} pdej={3*pd} $ 3 fins: up to five in series pull d1 up

* STAGE 1 FLIP-FLOP
Ns1datap stack1 d1 vdd vdd pmos_lvt l=20n nfin=1 asej={1*ad} adej={1*ad} psej={1*pd} pdej={1*pd} $ 1 fin: light load on d1
Ns1clkp latch1 clk stack1 vdd pmos_lvt l=20n nfin=1 asej={1*ad} adej={1*ad} psej={1*pd} pdej={1*pd} $ 1 fin: light clock load
Ns1datan latch1 d1 vss vss nmos_lvt l=20n nfin=1 asej={1*ad} adej={1*ad} psej={1*pd} pdej={1*pd} $ 1 fin: light load on d1
Ns1prep eval1 clk vdd vdd pmos_lvt l=20n nfin=1 asej={1*ad} adej={1*ad} psej={1*pd} pdej={1*pd} $ 1 fin: light clock load
Ns1evaln eval1 latch1 foot1 vss nmos_lvt l=20n nfin=2 asej={2*ad} adej={2*ad} psej={2*pd} pdej={2*pd} $ 2 fins: eval1 must fall before the output stage glitches q1n
Ns1footn foot1 clk vss vss nmos_lvt l=20n nfin=2 asej={2*ad} adej={2*ad} psej={2*pd} pdej={2*pd} $ 2 fins: in series with Ns1evaln
Ns1outp q1n eval1 vdd vdd pmos_lvt l=20n nfin=2 asej={2*ad} adej={2*ad} psej={2*pd} pdej={2*pd} $ 2 fins: q1n drives the fb buffer, stage 2 and the feedback gate
Ns1clkn q1n clk tail1 vss nmos_lvt l=20n nfin=2 asej={2*ad} adej={2*ad} psej={2*pd} pdej={2*pd} $ 2 fins: matches Ns1outp
Ns1outn tail1 eval1 vss vss nmos_lvt l=20n nfin=2 asej={2*ad} adej={2*ad} psej={2*pd} pdej={2*pd} $ 2 fins: matches Ns1outp

* STAGE 2 FLIP-FLOP
Ns2datap stack2 q1n vdd vdd pmos_lvt l=20n nfin=1 asej={1*ad} adej={1*ad} psej={1*pd} pdej={1*pd} $ 1 fin: minimum
Ns2clkp latch2 clk stack2 vdd pmos_lvt l=20n nfin=1 asej={1*ad} adej={1*ad} psej={1*pd} pdej={1*pd} $ 1 fin: light clock load
Ns2datan latch2 q1n vss vss nmos_lvt l=20n nfin=1 asej={1*ad} adej={1*ad} psej={1*pd} pdej={1*pd} $ 1 fin: minimum
Ns2prep eval2 clk vdd vdd pmos_lvt l=20n nfin=1 asej={1*ad} adej={1*ad} psej={1*pd} pdej={1*pd} $ 1 fin: light clock load
Ns2evaln eval2 latch2 foot2 vss nmos_lvt l=20n nfin=2 asej={2*ad} adej={2*ad} psej={2*pd} pdej={2*pd} $ 2 fins: eval2 falls ahead of the output stage
Ns2footn foot2 clk vss vss nmos_lvt l=20n nfin=1 asej={1*ad} adej={1*ad} psej={1*pd} pdej={1*pd} $ 1 fin: light clock load
Ns2outp q2 eval2 vdd vdd pmos_lvt l=20n nfin=1 asej={1*ad} adej={1*ad} psej={1*pd} pdej={1*pd} $ 1 fin: q2 drives two devices of the feedback gate and an inverter
Ns2clkn q2 clk tail2 vss nmos_lvt l=20n nfin=1 asej={1*ad} adej={1*ad} psej={1*pd} pdej={1*pd} $ 1 fin: light clock load
Ns2outn tail2 eval2 vss vss nmos_lvt l=20n nfin=1 asej={1*ad} adej={1*ad} psej={1*pd} pdej={1*pd} $ 1 fin: minimum
Ns2invn q2n q2 vss vss nmos_lvt l=20n nfin=1 asej={1*ad} adej={1*ad} psej={1*pd} pdej={1*pd} $ 1 fin: polarity for stage 3
Ns2invp q2n q2 vdd vdd pmos_lvt l=20n nfin=1 asej={1*ad} adej={1*ad} psej={1*pd} pdej={1*pd} $ 1 fin: polarity for stage 3

* STAGE 3 FLIP-FLOP
Ns3datap stack3 q2n vdd vdd pmos_lvt l=20n nfin=1 asej={1*ad} adej={1*ad} psej={1*pd} pdej={1*pd} $ 1 fin: minimum
Ns3clkp latch3 clk stack3 vdd pmos_lvt l=20n nfin=1 asej={1*ad} adej={1*ad} psej={1*pd} pdej={1*pd} $ 1 fin: light clock load
Ns3datan latch3 q2n vss vss nmos_lvt l=20n nfin=1 asej={1*ad} adej={1*ad} psej={1*pd} pdej={1*pd} $ 1 fin: minimum
Ns3prep eval3 clk vdd vdd pmos_lvt l=20n nfin=1 asej={1*ad} adej={1*ad} psej={1*pd} pdej={1*pd} $ 1 fin: light clock load
Ns3evaln eval3 latch3 foot3 vss nmos_lvt l=20n nfin=2 asej={2*ad} adej={2*ad} psej={2*pd} pdej={2*pd} $ 2 fins: eval3 falls ahead of the output stage
Ns3footn foot3 clk vss vss nmos_lvt l=20n nfin=1 asej={1*ad} adej={1*ad} psej={1*pd} pdej={1*pd} $ 1 fin: light clock load
Ns3outp q3 eval3 vdd vdd pmos_lvt l=20n nfin=2 asej={2*ad} adej={2*ad} psej={2*pd} pdej={2*pd} $ 2 fins: q3 drives four devices of the feedback gate and an inverter
Ns3clkn q3 clk tail3 vss nmos_lvt l=20n nfin=1 asej={1*ad} adej={1*ad} psej={1*pd} pdej={1*pd} $ 1 fin: light clock load
Ns3outn tail3 eval3 vss vss nmos_lvt l=20n nfin=1 asej={1*ad} adej={1*ad} psej={1*pd} pdej={1*pd} $ 1 fin: minimum
Ns3invn q3n q3 vss vss nmos_lvt l=20n nfin=1 asej={1*ad} adej={1*ad} psej={1*pd} pdej={1*pd} $ 1 fin: polarity for stage 4
Ns3invp q3n q3 vdd vdd pmos_lvt l=20n nfin=1 asej={1*ad} adej={1*ad} psej={1*pd} pdej={1*pd} $ 1 fin: polarity for stage 4

* STAGE 4 FLIP-FLOP
Ns4datap stack4 q3n vdd vdd pmos_lvt l=20n nfin=1 asej={1*ad} adej={1*ad} psej={1*pd} pdej={1*pd} $ 1 fin: minimum
Ns4clkp latch4 clk stack4 vdd pmos_lvt l=20n nfin=1 asej={1*ad} adej={1*ad} psej={1*pd} pdej={1*pd} $ 1 fin: light clock load
Ns4datan latch4 q3n vss vss nmos_lvt l=20n nfin=1 asej={1*ad} adej={1*ad} psej={1*pd} pdej={1*pd} $ 1 fin: minimum
Ns4prep eval4 clk vdd vdd pmos_lvt l=20n nfin=1 asej={1*ad} adej={1*ad} psej={1*pd} pdej={1*pd} $ 1 fin: light clock load
Ns4evaln eval4 latch4 foot4 vss nmos_lvt l=20n nfin=2 asej={2*ad} adej={2*ad} psej={2*pd} pdej={2*pd} $ 2 fins: eval4 falls ahead of the output stage
Ns4footn foot4 clk vss vss nmos_lvt l=20n nfin=1 asej={1*ad} adej={1*ad} psej={1*pd} pdej={1*pd} $ 1 fin: light clock load
Ns4outp q4 eval4 vdd vdd pmos_lvt l=20n nfin=1 asej={1*ad} adej={1*ad} psej={1*pd} pdej={1*pd} $ 1 fin: q4 drives two devices of the feedback gate
Ns4clkn q4 clk tail4 vss nmos_lvt l=20n nfin=1 asej={1*ad} adej={1*ad} psej={1*pd} pdej={1*pd} $ 1 fin: light clock load
Ns4outn tail4 eval4 vss vss nmos_lvt l=20n nfin=1 asej={1*ad} adej={1*ad} psej={1*pd} pdej={1*pd} $ 1 fin: minimum

* OUTPUT BUFFER
Nfbn fb q1n vss vss nmos_lvt l=20n nfin=3 asej={3*ad} adej={3*ad} psej={3*pd} pdej={3*pd} $ 3 fins: 4 fins of PFD gate and 1 fF of wire
Nfbp fb q1n vdd vdd pmos_lvt l=20n nfin=3 asej={3*ad} adej={3*ad} psej={3*pd} pdej={3*pd} $ 3 fins: 4 fins of PFD gate and 1 fF of wire

* WIRING
Cw_msel0n msel0n vss {0.15f*cscale*wscale}
Cw_msel1n msel1n vss {0.15f*cscale*wscale}
Cw_d1 d1 vss {0.15f*cscale*wscale}
Cw_nhi nhi vss {0.15f*cscale*wscale}
Cw_nhix nhix vss {0.15f*cscale*wscale}
Cw_nlo nlo vss {0.15f*cscale*wscale}
Cw_nlox nlox vss {0.15f*cscale*wscale}
Cw_prst prst vss {0.15f*cscale*wscale}
Cw_pmid pmid vss {0.15f*cscale*wscale}
Cw_phi phi vss {0.15f*cscale*wscale}
Cw_phix phix vss {0.15f*cscale*wscale}
Cw_plo plo vss {0.15f*cscale*wscale}
Cw_plox plox vss {0.15f*cscale*wscale}
Cw_stack1 stack1 vss {0.15f*cscale*wscale}
Cw_latch1 latch1 vss {0.15f*cscale*wscale}
Cw_eval1 eval1 vss {0.15f*cscale*wscale}
Cw_foot1 foot1 vss {0.15f*cscale*wscale}
Cw_tail1 tail1 vss {0.15f*cscale*wscale}
Cw_q1n q1n vss {0.15f*cscale*wscale}
Cw_stack2 stack2 vss {0.15f*cscale*wscale}
Cw_latch2 latch2 vss {0.15f*cscale*wscale}
Cw_eval2 eval2 vss {0.15f*cscale*wscale}
Cw_foot2 foot2 vss {0.15f*cscale*wscale}
Cw_tail2 tail2 vss {0.15f*cscale*wscale}
Cw_q2 q2 vss {0.15f*cscale*wscale}
Cw_q2n q2n vss {0.15f*cscale*wscale}
Cw_stack3 stack3 vss {0.15f*cscale*wscale}
Cw_latch3 latch3 vss {0.15f*cscale*wscale}
Cw_eval3 eval3 vss {0.15f*cscale*wscale}
Cw_foot3 foot3 vss {0.15f*cscale*wscale}
Cw_tail3 tail3 vss {0.15f*cscale*wscale}
Cw_q3 q3 vss {0.15f*cscale*wscale}
Cw_q3n q3n vss {0.15f*cscale*wscale}
Cw_stack4 stack4 vss {0.15f*cscale*wscale}
Cw_latch4 latch4 vss {0.15f*cscale*wscale}
Cw_eval4 eval4 vss {0.15f*cscale*wscale}
Cw_foot4 foot4 vss {0.15f*cscale*wscale}
Cw_tail4 tail4 vss {0.15f*cscale*wscale}
Cw_q4 q4 vss {0.15f*cscale*wscale}
.ends counter
