# Tetvane integration guide

Tetvane is delivered as two parts that the chip team places side by side: the analog macro (the subcircuit `tetvane` in circuits/tetvane.sp, with its leaf blocks in circuits/) and the control logic (the module `tetvane_logic` in rtl/, synthesised with the SoC's standard cells). The logic runs on the recovered reference clock and on the divided ring clock that the macro returns, and it drives every enable, code and switch select of the macro. The SoC sees only the register port, the reset, the reference, the bias current and the clock outputs.

## Pins

The SoC-facing pins are these. Pins on the macro are analog or full-swing CMOS at VDD; pins on the logic are standard-cell signals in the same supply domain.

| pin | part | direction | description |
|---|---|---|---|
| vdd, vss | macro | supply | 0.7 V ±5%, -40 to 105 °C |
| ref | macro | in | 250 MHz reference from a 50 Ω source with 20 ps edges |
| ibias | macro | in | 10 µA bias current, sourced into the pin |
| clk0, clk90 | macro | out | command clock and quarter-cycle strobe, for 10 fF loads |
| ph0 to ph7 | macro | out | eight phases 45° apart, for 1 fF loads |
| rst_n | logic | in | asynchronous reset, active low |
| reg_we, reg_addr[1:0], reg_wdata[7:0] | logic | in | register write port, sampled on the rising reference edge at refo |
| reg_rdata[7:0] | logic | out | status word |
| lock, lor, cal_fail | logic | out | flags, also in the status word |

The remaining pins connect the macro to the logic, name to name, and leave the macro for nothing else.

| macro pin | logic port | direction | function |
|---|---|---|---|
| refo | ref | macro to logic | the reference after the receiver; the logic's main clock |
| fb | fb | macro to logic | the divided ring clock, 250 MHz in lock |
| near, dn | near, dn | macro to logic | the detector's phase window and its down pulse |
| ack0tap, ack0ref, ack90tap, ack90ref | same | macro to logic | acknowledges of the two clock switches |
| en, regen, pre, hold | same | logic to macro | bias enable, regulator enable, preset, pump hold |
| icp0 to icp4 | icp[4:0] | logic to macro | pump code |
| band0 to band2 | band[2:0] | logic to macro | ring band |
| msel0, msel1 | msel[1:0] | logic to macro | counter modulus, N/2 = 5 to 8 |
| restart | restart | logic to macro | holds the counter and releases it from a reference edge |
| sel0tap, sel0ref, clr0tap, clr0ref, sel90tap, sel90ref, clr90tap, clr90ref | same | logic to macro | selects and forced clears of the clock switches |

The logic's timing constraints (flow/constraint.sdc) give the budgets at these pins. The nets between the two parts were simulated with 1 fF each, so a route that adds much more than that to refo, fb, near or dn must be simulated again.

## Start-up sequence

The register block resets to power-down with N = 16. A typical start is:

1. Hold rst_n low until vdd, ibias and ref are stable, then release it.
2. In power-down, write NDIV (register 1) with N = 10, 12, 14 or 16. Leave ICP_OVR and BAND_OVR clear unless the part is being characterised.
3. Write MODE = 1 (start) to register 0.
4. Poll the status word until LOCK (bit 7) is set, or until CAL_FAIL (bit 4) is set. Allow 3 µs.
5. Write 0x80 to register 0 to clear the sticky LOL and CFG_ERR left from the start, and check that they stay clear.

CLK0, CLK90 and PH[7:0] stay low until LOCK is first set, and then start through the glitch-free switches with no runt phase. The logic does the following after the start write, in reference cycles of 4 ns:

| step | cycles | time from the start write |
|---|---|---|
| bias on, VC and C1 preset to the middle of the window, band 4 | 64 | 0 to 256 ns |
| regulator on, within the preset, and the ring running within 4 ns of it | from cycle 33 | from 132 ns |
| band search: three binary steps and a fourth count on the neighbour, each 4 cycles of settling and a 32-cycle count | 144 | 256 to 832 ns |
| pump code from the table, counter restarted from a reference edge, preset released | about 5 | about 850 ns |
| loop settling, then 64 cycles with NEAR high and two equal 32-cycle counts | 64 or more | LOCK from about 1.1 µs |

When the chosen band counts 18 to 24, which only the slower corners can reach from the preset level, the loop is closed on trial. LOCK then follows as usual, or CAL_FAIL is set 512 cycles after the preset was released, about 2.9 µs from the start write (about 212 cycles of preset, search and counter restart, then the 512 of the trial).

The model bench runs this sequence with the SystemVerilog logic in cocotb against the loop model, and gives these times from the start write to LOCK (CI run of de5e7cf, model view). The last column is the slow-cold crossing (ss, -40 °C, 0.665 V), where the cold start at N = 16 closes band 7 on trial and locks.

| case | tt | ss_hot | ff_cold | ss, -40 °C |
|---|---|---|---|---|
| cold start, N = 10 | 1.577 µs | 1.757 µs | 1.253 µs | 1.585 µs |
| cold start, N = 16 | 1.337 µs | 1.769 µs | 1.249 µs | 1.905 µs |
| target at the low end of a band | 1.757 µs | 2.403 µs | 1.196 µs | 2.792 µs |
| target at the high end of a band | 1.699 µs | 2.324 µs | 1.153 µs | 2.695 µs |
| relock after a reference loss in hold | 0.48 µs | 0.48 µs | 0.48 µs | 0.48 µs |

## Changing N or the mode

NDIV, ICP and BAND are taken only in power-down. To change N, write MODE = 0, write NDIV, then write MODE = 1 and wait for LOCK again. A write of these registers in any other mode is refused and sets CFG_ERR.

- Run (2) closes the loop on the current band without a search. It is meant for a restart after power-down when the band is known, or with BAND_OVR set.
- Hold (3) freezes the pump, so VC is held on the filter and the ring drifts only with the leakage. The model bench gives a settled hold at least 189 mV from either rail at every corner (CI run of dcc83d9). Write run to release it; the loop relocks in about 0.5 µs.
- Bypass (4) sends the reference to CLK0 and CLK90 through the switches, for test and for clocking the controller before the PLL is started.
- Power-down (0) switches the outputs off, waits for both switches to acknowledge, then turns off the regulator and the bias. It needs the reference, which clocks the sequencer. A start may follow at once, because the regulator comes on only 33 cycles into the preset, when the ring's start-up kick has long discharged (datasheet, Ring).

Every change of an output's source passes through the glitch-free switches. The clockswitch bench ran every mode change on transistors at the three corners, and the shortest output phase was 48.2% of the 250 ps tap period (CI run of dcc83d9, schematic view).

## Flags

| flag | set when | what the SoC should do |
|---|---|---|
| LOCK | 64 consecutive reference cycles with NEAR high and the last two 32-cycle counts equal | use the clocks |
| LOL (sticky) | LOCK cleared by a cycle with NEAR low or a count that differs | clear it with a status-clear write; if it returns, treat the clock as disturbed |
| LOR | 8 divided cycles without a reference edge; the pump was frozen at the first missing edge | the outputs keep running from the held VC; when the reference returns for 16 cycles the loop restarts and LOCK follows |
| CAL_FAIL | the chosen band's count lies beyond every corner's reach, or a band closed on trial did not lock within 512 reference cycles; the loop is left open | check N and the reference frequency, then power down and start again |
| CFG_ERR (sticky) | a write was refused: NDIV, ICP or BAND outside power-down, an odd or out-of-range N, or a MODE above 4 | correct the write sequence |

The status word, with the band in use in bits 2:0, is always on reg_rdata. It has no read strobe, so the sticky flags are cleared only by a write with bit 7 set to register 0.

If the reference stops, the first divided edge that finds DN still high freezes the pump, so VC cannot run to a rail. The refstop bench starts the transistor loop in lock at each corner's worst case and shows VC held at least 184.8 mV from either rail (CI run of dcc83d9, schematic view). With the reference stopped, a power-down write cannot complete, because the sequencer runs on the reference; the watchdog's forced clear switches the outputs off, and the regulator and the bias stay on until the reference returns or rst_n is asserted.

## Running the model

The loop model runs from a parameter file that the model bench writes for one corner from block simulations. model/params/tt.json is the typical one.

    make all
    build/venv/bin/python -m model model/params/tt.json
    build/venv/bin/python -m model model/params/tt.json --phase-step 50e-12 --csv phase_step.csv
    build/venv/bin/python -m model model/params/tt.json --frequency-step 0.001 --n 16 --band 6

The first command prints every lock point the search can give (N, band, lock voltage, the table's pump code, Icp·Kvco/N, bandwidth and phase margin). The others start the edge model in lock, step the reference, and write the phase error of every reference cycle. Parameter files for the other corners are made with `signoff sim signoff/tetvane.toml model --corner ss_hot` (or ff_cold) and left in build/signoff/tetvane.sim.model/spec/model/CORNER/CORNER.json. `make logic` runs the logic's own testbench against the typical model.

## Limits of this release

- Every analog figure is from the schematic with estimated wire loads. ASAP7 has no analog layout here, so no extracted figure exists.
- The rows that are not met, with their best figures, are listed in the README's release status and in signoff/pending. The one row of the specification that is not met is the 0 to 90 degree spacing under mismatch (about 8 to 9 ps for the worst of 20 seeds against 4 ps), so a controller that needs the strobe placed to better than that must train its own delay.
