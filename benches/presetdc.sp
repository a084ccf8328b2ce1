Tetvane preset block at DC: current into VC and VC1 against their voltage
.include header.spice
.include cells.spice
.include stimulus.spice

* SUPPLY AND BIAS
Vdd vdd 0 {vdd}
Ibias vdd ibias 10u
Ven en 0 {vdd}
xbias ibias en vbn vbpcp vbncp vdd 0 bias

* PRESET CONTROL
* From the sequencer through 1 kohm, high or low for the whole sweep.
Vpre presource 0 {pre * vdd}
Rpre presource pre 1k

* DEVICE UNDER TEST
* Both filter nodes follow the swept source through their own zero-volt
* sources, so no current flows in the filter resistor. i(vvc) and i(vvc1) are
* the currents that the block drives into each node.
xpreset pre vc vc1 vbn vdd 0 preset
Vsweep sweep 0 0.4
Vvc vc sweep 0
Vvc1 vc1 sweep 0

* WIRES BETWEEN BLOCKS
Cw_ibias ibias 0 {1f*cscale*wscale}
Cw_vbn vbn 0 {1f*cscale*wscale}
Cw_pre pre 0 {1f*cscale*wscale}
Cw_vc vc 0 {1f*cscale*wscale}
Cw_vc1 vc1 0 {1f*cscale*wscale}

.control
run
set wr_singlescale
set wr_vecnames
option numdgt=12
wrdata wave.txt i(vvc) i(vvc1)
.endc
.end
