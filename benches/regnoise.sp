Tetvane regulator noise bench: output noise at VREG with the ring as a resistive load
.include header.spice
.include cells.spice
.include stimulus.spice

* SUPPLY AND BIAS
Vdd vdd 0 {vdd}
Ibias vdd ibias 10u
Ven en 0 {vdd}
xbias ibias en vbn vbpcp vbncp vdd 0 bias

* REGULATOR
* VC is an ideal source, so the filter's own noise is left to its own path.
Vc vc 0 dc {vlevel} ac 1
xregulator vc vreg en vbn vdd 0 regulator

* RING EQUIVALENT
* The ring's slope and current at the held VREG, from the ring kick bench's runs.
Rload vreg load_x {rload}
Vload load_x 0 {vload}

* WIRES BETWEEN BLOCKS
Cw_ibias ibias 0 {1f*cscale*wscale}
Cw_vbn vbn 0 {1f*cscale*wscale}
Cw_vc vc 0 {1f*cscale*wscale}
Cw_vreg vreg 0 {1f*cscale*wscale}

* KLU gives no .noise output, so the sparse solver runs it.
.control
option sparse
set filetype=ascii
noise v(vreg) Vc dec 10 1e3 1e9
setplot previous
write noise.raw
.endc
.end
