Tetvane divider noise bench: taps, prescaler and counter held at the instant a node crosses, with the noise current into that node
.include header.spice
.include cells.spice
.include stimulus.spice

* SUPPLY
Vdd vdd 0 dc {vdd} ac 1

* TAPS AND DIVIDERS
* The stimulus holds every net at its voltage in the divider delay bench at that
* instant (Vhold sources), and the crossing node through Vsense. The other taps'
* outputs are left to the operating point.
xtaps r0 r1 r2 r3 r4 r5 r6 r7 t0 t1 t2 t3 t4 t5 t6 t7 vdd 0 taps
xdiv2 t4 d2 vdd 0 div2
xcounter d2 msel0 msel1 restart fb vdd 0 counter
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
