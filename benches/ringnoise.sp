Tetvane ring noise bench: the ring held at one instant of its cycle, with the noise current into each node
.include header.spice
.include cells.spice
.include stimulus.spice

* SUPPLIES
Vdd vdd 0 {vdd}
Vreg vreg 0 dc {vreg} ac 1
Vband0 band0 0 {band0 * vdd}
Vband1 band1 0 {band1 * vdd}
Vband2 band2 0 {band2 * vdd}

* RING
* Every node is held at its voltage at one instant of the cycle, so each node's
* source takes the noise current of the devices that drive that node, and the
* H source turns it into a voltage for .noise. The taps are left out: with the
* nodes held their noise reaches no node (at tt the densities agreed to four
* digits with the taps and tap loads in).
xring vreg r0 r1 r2 r3 r4 r5 r6 r7 band0 band1 band2 vdd 0 ring
Vhold0 r0 0 {v0}
Vhold1 r1 0 {v1}
Vhold2 r2 0 {v2}
Vhold3 r3 0 {v3}
Vhold4 r4 0 {v4}
Vhold5 r5 0 {v5}
Vhold6 r6 0 {v6}
Vhold7 r7 0 {v7}
Hsense0 sense0 0 Vhold0 1
Hsense1 sense1 0 Vhold1 1
Hsense2 sense2 0 Vhold2 1
Hsense3 sense3 0 Vhold3 1
Hsense4 sense4 0 Vhold4 1
Hsense5 sense5 0 Vhold5 1
Hsense6 sense6 0 Vhold6 1
Hsense7 sense7 0 Vhold7 1

* Each device's flicker and total at 1 kHz and at 4 GHz. KLU gives no .noise
* output, so the sparse solver runs these.
.control
option sparse
set filetype=ascii
noise v(sense0) Vreg lin 2 1e3 4e9 1
setplot previous
write noise0.raw
noise v(sense1) Vreg lin 2 1e3 4e9 1
setplot previous
write noise1.raw
noise v(sense2) Vreg lin 2 1e3 4e9 1
setplot previous
write noise2.raw
noise v(sense3) Vreg lin 2 1e3 4e9 1
setplot previous
write noise3.raw
noise v(sense4) Vreg lin 2 1e3 4e9 1
setplot previous
write noise4.raw
noise v(sense5) Vreg lin 2 1e3 4e9 1
setplot previous
write noise5.raw
noise v(sense6) Vreg lin 2 1e3 4e9 1
setplot previous
write noise6.raw
noise v(sense7) Vreg lin 2 1e3 4e9 1
setplot previous
write noise7.raw
.endc
.end
