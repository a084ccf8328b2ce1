Tetvane detector noise bench: receiver and detector held at the instant a node crosses, with the noise current into that node
.include header.spice
.include cells.spice
.include stimulus.spice

* SUPPLY
Vdd vdd 0 dc {vdd} ac 1

* RECEIVER AND DETECTOR
* The stimulus holds every net at its voltage in the detector bench at that
* instant (Vhold sources), and the crossing node through Vsense.
xrefrx ref refo vdd 0 refrx
xpfd refo fb up upb dn dnb near vdd 0 pfd
Hsense sense 0 Vsense 1

* KLU gives no .noise output, so the sparse solver runs it.
.control
option sparse
set filetype=ascii
op
set wr_singlescale
set wr_vecnames
option numdgt=12
wrdata op.txt i(vsense)
noise v(sense) Vdd lin 2 1e3 1e10
setplot previous
write noise.raw
.endc
.end
