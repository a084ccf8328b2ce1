# Tetvane datasheet

Tetvane multiplies a 250 MHz reference by N = 10, 12, 14 or 16 to give a 2.5 to 4.0 GHz command clock (CLK0) and a quarter-cycle strobe (CLK90), with eight ring phases 45 degrees apart on PH[7:0]. It is an integer-N charge-pump PLL on ASAP7 FinFETs at 0.7 V, delivered as transistor netlists before layout. Every figure below names the bench, the corner and the view that produced it. All views are schematic: ASAP7 has no analog layout here, so wire loads are estimated (0.15 fF on local nets and 1 fF on nets between blocks, scaled by cscale and wscale).

## Operating conditions

| corner | model | VDD | temperature | rscale | cscale |
|---|---|---|---|---|---|
| tt | TT | 0.700 V | 25 °C | 1.0 | 1.0 |
| ss_hot | SS | 0.665 V | 105 °C | 1.2 | 1.1 |
| ff_cold | FF | 0.735 V | -40 °C | 0.8 | 0.9 |

Resistors and capacitors are ideal elements scaled by rscale and cscale, because the kit has no passive devices. Each transistor carries source and drain junction areas of 27 nm by 27 nm per fin.

## Loop design point

| item | value |
|---|---|
| N | 16 (4.0 GHz) |
| pump current | 35 uA (code 14, 2.5 uA per code step) |
| filter | R = 750 ohm, C1 = 190 pF, C2 = 8 pF |
| oscillator gain near lock | 18.5 GHz/V (ring bench, tt, band 5 at 0.40 V) |
| control window | 0.30 to 0.50 V |
| clamps | VC held between about 0.29 and 0.52 V |

The ring runs from a regulated supply that follows VC, so its gain is that of an inverter ring at 0.3 to 0.5 V, near threshold. That gain came out three times the first estimate of 6 GHz/V. The filter was scaled (R divided by three, capacitors multiplied by three) so that Icp R Kvco / N and the filter zero stay where the plan put them.

## Modes

The mode is written to register 0. The logic (rtl/) runs the sequence on the reference clock and keeps the outputs low until LOCK is first set after start.

| mode | code | what the logic does |
|---|---|---|
| power-down | 0 | switches CLK0, CLK90 and PH[7:0] off, waits for both clock switches to acknowledge (a side whose clock has stopped is cleared by force after 16 reference cycles), then removes the regulator and the bias |
| start | 1 | enables the bias and the regulator, presets VC and C1 with band 4 for 64 reference cycles, searches the band, loads the pump code, restarts the counter from a reference edge, releases the preset and closes the loop; the outputs follow the ring taps once LOCK is set |
| run | 2 | from power-down, closes the loop on the current band through the preset without a search; from a locked start, changes only the mode state; from hold, keeps VC, restarts the counter and releases the pump |
| hold | 3 | freezes the pump, so VC is held on the filter; the clamps keep it between about 0.29 and 0.49 V |
| bypass | 4 | sends the reference to CLK0 and CLK90 through the glitch-free switches |

Every change of source passes through the glitch-free switches. After each counter restart the pump stays held until the second feedback edge, because the counter's first edge can come up to 90 ps late when the restart falls near its setup limit.

The band search is binary over three steps from band 4. Each step waits 4 reference cycles after the band change and counts feedback edges over 32 reference cycles, where 32 is on target at every N. A fourth count on the neighbour of the candidate picks the nearer of the two. If the chosen band counts under 25 or over 50, the control window cannot reach the target, so CAL_FAIL is set and the loop stays open.

LOCK is set after 64 consecutive reference cycles with NEAR high and two equal 32-cycle counts. A cycle with NEAR low or a count that differs clears LOCK and sets LOL. Once locked, a falling feedback edge that finds DN still high freezes the pump at once, because a reference edge is missing. After 8 feedback cycles without a reference edge LOR is set, which clears LOCK. When the reference has been back for 16 cycles the counter is restarted from a reference edge and the loop closes again.

Power-down needs the reference clock, which runs the sequencer. With the reference stopped, the outputs are switched off by the watchdog's forced clear, but the regulator and the bias stay on until the reference returns or RST_N is asserted.

## Registers

Writes are sampled on the reference clock. NDIV, ICP and BAND are taken only in power-down; any other write to them, an odd N or one outside 10 to 16, and a MODE above 4 are refused and set CFG_ERR.

| address | bits | field | reset | description |
|---|---|---|---|---|
| 0 | 2:0 | MODE | 0 | 0 power-down, 1 start, 2 run, 3 hold, 4 bypass |
| 0 | 7 | status clear | | a write with bit 7 set clears LOL and CFG_ERR and leaves MODE as it is |
| 1 | 4:0 | NDIV | 16 | N, even, 10 to 16 |
| 2 | 4:0 | ICP | 0 | pump code in 5 uA steps, used only with ICP_OVR |
| 2 | 5 | ICP_OVR | 0 | use ICP in place of the table's code for N and the chosen band |
| 3 | 2:0 | BAND | 0 | band, used with BAND_OVR |
| 3 | 3 | BAND_OVR | 0 | skip the search and use BAND |

REG_RDATA always carries the status word. The port has no read strobe, so the sticky flags are cleared by the status-clear write. An event in the same cycle as that write wins.

| bit | flag | meaning |
|---|---|---|
| 7 | LOCK | locked |
| 6 | LOL | lock was lost since the last status clear (sticky) |
| 5 | LOR | reference lost |
| 4 | CAL_FAIL | no band reaches the target, loop open |
| 3 | CFG_ERR | a write was refused since the last status clear (sticky) |
| 2:0 | BAND | band in use |

## Definitions used by the benches

**Locked.** The loop is locked at the end of a run when, in each of the last 20 reference cycles, the rising edges of the reference and the feedback clock at the detector inputs lie within 25 ps of each other, and exactly 20 feedback rising edges fall between half a reference period before the first and half a period after the last of those reference edges.

**Static phase error.** The mean of (feedback edge time minus reference edge time) at the detector inputs over those 20 cycles. A positive value means the feedback edge is late. The loop bench reports it untrimmed with mismatch: the closed-loop figure is moved by the offset of the worst of 20 fixed seeds (10 mV sigma threshold offset on every device of the detector, pump and bias), where each seed's offset is the phase shift at which the detector and pump put no net charge on VC, less the same shift without mismatch.

**Settling time.** The time from the first reference edge of the run until the phase error stays within 5 ps of its static value.

**Model agreement.** The phase-step and frequency-step responses are each compared as the phase error at the detector (feedback edge minus reference edge) in every reference cycle of the run, from the model and from the circuit run, both started from the same state (VC, C1 and the first-edge lag). The agreement figure is the largest difference between the two over the run, as a percentage of the largest magnitude of the circuit's phase error. The model uses only block figures measured at the same corner, never a fit to the loop run.

**Bandwidth and phase margin.** Bandwidth is the -3 dB frequency of output phase over reference phase of the linear loop, and the phase margin includes the detector's half-period sampling delay and the regulator's closed-loop response. Both are taken at every lock point the search can give (see the model bench in the README for which lock points), with the pump code from the table.

**Power.** VDD times the mean supply current over the same 20 cycles, with both outputs into 10 fF and the IBIAS current not counted.

## Results

The rows of the specification, with every figure's run, are in the README. Block figures follow. The sign-off benches (ring, loop, pump, preset) run at all three corners in CI. The block development benches (pfd, divider, outputs, regulator) run at tt with `make blocks`; their ss_hot and ff_cold figures below come from copies of the same decks with that corner's model, temperature and parameters, made outside CI.

### Closed loop (loop bench)

| figure | tt | ss_hot | ff_cold |
|---|---|---|---|
| band and VC at N = 16 | 5, 0.4217 V | 7, 0.3834 V | 4, 0.3947 V |
| oscillator gain (GHz/V) | 18.5 (ring bench, band 5 at 0.40 V) | 16.3 (fit at the lock voltage) | 24.8 (fit at the lock voltage) |
| locked | yes (whole loop) | yes (stand-in runs) | yes (stand-in runs) |
| static phase error (ps) | -3.4 (whole loop) | -4.8 (behavioural settling run) | -4.5 (behavioural settling run) |
| settling to within 5 ps (ns) | 252 (whole loop) | 212 (behavioural) | 172 (behavioural) |
| power (mW) | 2.36 (whole loop) | | |

### Charge pump and bias (pump bench)

| figure | tt | ss_hot | ff_cold |
|---|---|---|---|
| up / down current at code 14, VC = 0.40 V (uA) | 34.93 / 34.95 | 27.85 / 27.86 | 45.60 / 45.62 |
| mismatch at VC = 0.30 / 0.40 / 0.50 V (%) | 0.01 / -0.05 / -0.26 | 0.04 / -0.04 / -1.16 | 0.00 / -0.06 / -0.14 |
| leakage into VC in hold, VC = 0.40 V (nA) | -0.04 | -0.04 | -0.05 |
| buffer offset, worst over the window (mV) | -0.24 | -1.03 | -0.12 |
| VC ripple in lock (uV peak to peak) | 16.1 | 17.9 | 13.4 |

Icp times R ignores rscale: the unit current is 3/7 of VDD across a 30 kohm resistor of the filter's kind.

### Preset and clamps (preset bench)

| figure | tt | ss_hot | ff_cold |
|---|---|---|---|
| time constant charging C1 from 0 V (ns) | 9.8 | 15.8 | 6.2 |
| preset level (V) | 0.402 | 0.382 | 0.422 |
| leakage into VC, preset off, VC = 0.40 V (nA) | -0.20 | -0.16 | -0.26 |
| VC with 10 nA forced in / drawn out (V) | 0.525 / 0.292 | 0.516 / 0.291 | 0.530 / 0.294 |

### Regulator (regulator bench, real ring as load)

| figure | tt | ss_hot | ff_cold |
|---|---|---|---|
| offset VREG - VC at 0.40 V (mV) | 1.7 | 2.1 | 1.7 |
| closed-loop bandwidth (MHz) | 636 | 402 | 903 |
| phase margin (degrees) | 71.5 | 72.5 | 71.2 |
| drop-out at full ring current (mV) | below 66 | 76 | below 96 |
| input noise at 1 MHz (nV per root hertz) | 6.5 | 8.3 | 5.1 |

### Detector and receiver (pfd bench)

| figure | tt | ss_hot | ff_cold |
|---|---|---|---|
| receiver delay, rise (ps) | 14.7 | 19.0 | 11.5 |
| reset pulse (ps) | 40.8 | 55.5 | 30.8 |
| net pulse at +20 / -20 ps error (ps) | 18.6 / -22.1 | 18.8 / -22.3 | 18.7 / -21.8 |
| NEAR window edge (ps) | 60 to 70 | 70 to 80 | 50 to 60 |

### Dividers (divider bench)

div2 and the counter divide by 10, 12, 14 and 16 from 1.5 to 8 GHz at every corner. Ring clock to fb is 61 ps at tt, 85 ps at ss_hot and 45 ps at ff_cold, and fb is high for floor(M/2) of M counter cycles (50.1% at N = 16).

### Clock switch, phase gates and buffers (outputs bench)

| figure | tt | ss_hot | ff_cold |
|---|---|---|---|
| tap to CLK delay (ps) | 30.8 | 42.0 | 23.3 |
| CLK rise / fall, 10 to 90% (ps) | 15.9 / 15.5 | 23.1 / 21.3 | 11.3 / 11.6 |
| shortest CLK phase across tap, ref, off, tap (% of period) | 49.7 | 49.9 | 49.7 |
| shortest PH phase (% of period) | 48.6 | 48.2 | 48.8 |

### Doubled wire loads (make wireload, tt)

`make wireload` runs each bench's rows with the estimated wire loads as drawn and doubled (wscale = 2). The loop bench was not run this way, because one run costs about 35 minutes of CPU.

| row | wscale 1 | wscale 2 | margin 1 | margin 2 |
|---|---|---|---|---|
| range_low (GHz) | 0.879 | 0.876 | 1.62 | 1.62 |
| range_high (GHz) | 7.90 | 7.79 | 3.90 | 3.79 |
| band_overlap (%) | 86.1 | 86.3 | 76.1 | 76.3 |
| pump_mismatch_050 (%) | -0.26 | -0.26 | 4.74 | 4.74 |
| preset_time_constant (ns) | 9.82 | 9.83 | 40.2 | 40.2 |
| clamp_high_margin (mV) | 174.5 | 174.5 | 74.5 | 74.5 |

The pump's DC figures, the leakages and the clamp levels do not move with the wire loads.
