# Design failures

Each entry is a failure met while building the first closed loop, with its cause and the fix.

## Loop and oscillator

**Oscillator gain three times the plan.** The ring bench gave about 18.5 GHz/V near 4 GHz against the 6 GHz/V the loop was designed for. The ring's supply follows VC over 0.3 to 0.5 V, where an ASAP7 inverter ring is near threshold and its frequency rises as about V to the power 2.4. We kept the window and scaled the filter instead (R from 2.3 kohm to 750 ohm, C1 from 63 to 190 pF, C2 from 2.6 to 8 pF), which keeps Icp R Kvco / N and the zero where they were at 35 uA.

**Level shifters stuck at a 0.3 V ring swing.** The first tap level shifter (16-fin slvt input pair, 6-fin lvt cross-coupled pull-ups) did not flip at VREG = 0.3 V at tt. The pull-ups, driven with a full VDD gate, were stronger than the input pair with 0.3 V on its gates. Fix: 2-fin rvt pull-ups with 40 nm channels and 24-fin inputs, which work from 0.3 V at ss_hot to 10.8 GHz at ff_cold.

**Whole loop too slow to simulate.** The first whole-loop deck had 818 devices and cost about 8 s of CPU per simulated ns, so 400 ns would take about an hour. Almost half the devices were in the two clock switches (122 each) and the eight phase gates (18 each). Both were redesigned to smaller device counts.

**Slow tail after the phase step.** In the first settling runs the phase error kept drifting by 0.13 ps per cycle at the end of the run. The lock voltage was found on the ring to within 0.2% of 4 GHz, which is 0.4 mV of VC and a 7 MHz start-up error that the integral path then had to remove. The search now stops within 0.03%.

## Simulation

**Time step too small at breakpoints.** ngspice stopped with a time step of 2.5e-24 s exactly at PWL breakpoints when the maximum step was 2 ps (and in other runs at the stop time). The accumulated time lands within rounding of the breakpoint. Fix: the ring bench runs one DC control voltage per simulation, and the closed-loop decks make the reference and restart edges from smooth tanh functions of time, which have no breakpoints.

**No operating point for the whole loop.** The dynamic nodes of the TSPC detector and dividers leave ngspice no DC solution (gmin and source stepping both fail). Fix: the closed-loop decks start from zero with uic, ramp VDD and IBIAS up in about 1 ns, and give the control voltage and the ring their initial state with .ic.

**Reference placed from a node voltage.** A reference source whose first edge was read from a node (so that the control block could move it during the run) failed at the first time point. A later version, which timed two feedback edges and then moved the reference, let DN stay on between those edges and discharge VC. Fix: a short probe run finds the first feedback edge after the counter's restart, and the main run, identical up to that edge, places the reference relative to it.

**Detector state left from power-up.** In the first ten-cycle run at ss_hot, fb rose during the supply ramp before the restart took hold, DN latched, and VC fell 10 mV before the first reference edge, so the run started 300 ps off. Fix: the bench holds the pump until 0.5 ns after the first feedback edge and places the reference 50 ps behind that edge, so the first reference edge clears the detector while the pump is held, and the next cycle starts from a clean 50 ps error.

**Ten-cycle correction judged on the filter.** The first check of the ten transistor cycles compared the sign of the change of C1's voltage with the sign of the mean phase error. At ff_cold the whole deck's ring runs about 0.2% slower than the ring bench's at the same VC, the error crossed zero within the ten cycles, and the two signs disagreed although the loop corrected properly. Fix: each cycle whose error is over 10 ps is judged by the detector's up pulse minus its down pulse, which must have the sign of that cycle's error.

**Second subcircuit in a file dropped.** The dummy tap load was first written in the same file as the prescaler, and the cell netlist that the sign-off run builds for a bench keeps only each cell's own subcircuit and what it instantiates. Fix: tapload is a cell of its own in circuits/tapload.sp.

## Blocks

**Charge pump.**
- Plain mirrors drifted more than 10% apart across the window, and longer channels did not help, because the kit's output conductance hardly falls with length. A half-size replica on the same code, held at VC by a servo, trims the up sources.
- A fixed replica gave +12% at code 1 and -26% at code 31 at ss_hot, because switch drops scale with the code. The replica now follows the code bits.
- A single-stage buffer had 3.2 mV of offset at 0.5 V with its input pair in triode. A two-stage buffer with slvt loads fixed it.
- The hold device leaked 6.4 nA at ss_hot with only 0.135 V of gate margin. An rvt hold device and a dump device brought it to under 0.1 nA.
- In power-down, 38 uA flowed through the bias OTA because the reference divider was switched at its bottom. It is now switched at its top.

**Detector.**
- up led upb by 10 ps because the inverter before upb was 1 fin. Resized so the skew is under 2.7 ps.
- An inverter delay chain swallowed the 37 ps lock pulse before it could clock the NEAR flip-flop, and long-channel chains spread 2.3 times over corners. A dynamic stretch node and a resistor delay replace them.
- The inverter-only reset chain gave 27.8 ps at ff_cold. Part of the delay is now a resistor, which spreads less.

**Regulator and preset.**
- Phase margin was 31 degrees at VC = 0.28 V with the pass-gate and VREG poles close. A Miller capacitor from the pass gate to VREG splits them (now above 71 degrees).
- lvt loads left the input pair no headroom at 0.52 V at ss_hot. slvt loads in weak inversion fixed it.
- The input noise was 15 nV per root hertz. Scaling the OTA six times brought it to 6.2 at tt (8.3 at ss_hot remains above the 7 allocated).
- PMOS preset switches leaked 5.1 nA at 0.5 V at ss_hot. NMOS switches with the follower output parked at VDD replaced them.
- The first upper clamp leaked 24 nA at 0.50 V. An inverter after the comparator and a reverse-gated switch fixed it.
- Pulling VC down from 0.52 V took over 1 us with a 40 uA class-A sink. The sink is now class AB.

**Prescaler and counter.**
- A plain Johnson counter for the even ratios had other cycles (divide by 2 at M = 6). The next-state gate now takes the inverted first stage for M = 6 and 8, and every state was checked to return to the main cycle.
- With all four clock devices tied on, the dummy tap load was 10% heavier than the prescaler's clock pin. One of them is now tied off.

**Clock switch and phase gates.**
- The first clock switch (122 devices, static flops throughout) and phase gate (18 devices) made up almost half the loop deck. The switch now synchronises with dynamic single-phase flops clocked by each side's own clock (60 devices) and the gate has 12 devices.
- In the dynamic flops, the reference side never disabled and its enable stuck at 0.64 V, because the clock device next to the output shared charge onto it when the reference fell. The clock devices now sit at the rail in the evaluate stacks.
- entap sagged to 0.53 V in the first enabled tap-high phase, when the phase-4 latch opened and shared charge with it. A PMOS keeper driven from the gated tap holds it.
- A 10-device phase gate with a PMOS pass device gave a partial PH5 pulse at tt. A full pass gate with a local inverted clock fixed it.
- entap came 39 ps after the tap fell, and a phase gate caught it mid-swing. A clocked-inverter driver switched by the tap itself fixed it.
- The phase-5 gate missed setup at ss_hot while each gate sampled on its own clock edge. The gates sample on their clock delayed by two inverters, which centres the window.
- CLK duty was 1% high because the output rose 3 ps faster than it fell. Resizing the NAND and the buffer fixed it.

## Pump and detector

These entries come from moving the pump and detector to the 0.30 to 0.45 V window and the 70 uA design point, against the static phase error with 20 mismatch seeds.

**Static phase error under mismatch, first loop.** The CI run before this work gave 38.3 ps at tt, 35.3 ps at ss_hot and 41.1 ps at ff_cold, with a seed shift of about 16 ps sigma. The up and down sources ran in weak inversion (gm/I near 30 per volt) and UP and DN overlapped for 41 to 56 ps in lock. Every attempt below keeps the steering pump with its buffer, and the figures are from the offset runs (detector and pump with VC held at the loop bench's lock voltage, code 14) unless a loop bench run is named.

| attempt | design | tt nominal / worst shift (ps) | ss_hot | ff_cold |
|---|---|---|---|---|
| 1 | sources in strong inversion (100 nm pmos, 240 nm nmos, one fin per 5 uA unit), servo on the sinks, three-stage reset, nmos down switch | -3.2 / +2.7 | -4.1 / +3.0 | -2.5 / +2.6 |
| 2 | a pmos half on the down switch, driven by dnb | +0.8 / -2.8 | +0.6 / -3.2 | +0.2 / -2.6 |
| 3 | 64-fin hold devices, bias and servo settling within 20 ns of power-up | +1.1 / -2.9 | +0.6 / -3.2 | +0.1 / -2.6 |

The loop bench at ss_hot, run between attempts 2 and 3 (64-fin hold devices, slow settling), gave a static phase error of 1.97 ps against the row's 15 ps (1.39 ps nominal, offset sigma 1.13 ps). With attempt 3 the loop bench gave 2.65 ps at tt (whole loop on transistors, 2.18 ps nominal), 1.86 ps at ss_hot and -4.53 ps at ff_cold (stand-in runs, 1.28 and -2.10 ps nominal), so the row is met at the three corners. With mismatch on the detector alone the shift at ss_hot is 0.89 ps sigma, and with mismatch on the pump and bias alone 0.88 ps sigma.

**Up source out of headroom at the top of the window.** With 6-fin switches and one hold device at VC shared by both sides, the up path dropped 83 mV at 70 uA, the sources went into triode at VC = 0.45 V and the servo ran into its rail, which left 17% of mismatch at tt. The switches are now 12 fins, and each side has its own hold device at VC (pmos for up, nmos for down), each on the side of the window where its source is short of headroom. The replica leg copies both.

**Servo out of range on the up side.** The servo trimmed the up sources through vbpcp, which sits near 0.1 V at ss_hot, below what an nmos-input amplifier can drive with its inputs at VC. The bias now sets the up sources, and the servo integrates on vbncp, which sits near 0.45 V.

**Bias amplifier saturated at ss_hot.** Driving vbpcp directly, the bias amplifier stopped at 0.13 V while the sources needed 0.11 V, and Icp came out 15% low. The loop now drives an nmos that feeds a one-unit pmos diode, so its own output stays near 0.3 V.

**Hold gates in the pump made runt pulses.** NAND and NOR gates with hold in front of the switches added a stage to the 13 ps lock pulses, and the switch gates reached only half swing. The detector drives the switches directly again and hold sits in series at VC.

**Systematic offset of 3 ps.** In lock dn is one stage from yd and does not reach the rail, so the nmos down switch conducted for a shorter time than the pmos up switch, which upb drives at full swing. A pmos half driven by dnb brought the nominal offset from -3.2 to +0.8 ps at tt.

**Detector gain near zero error.** With a three-stage reset the lock pulses are runts, so the net charge rises about twice as fast with phase error within 3 ps of lock as beyond it (1.5 to 1.7 times in the pfd bench's net pulse at 2 ps). It is no dead zone, and it was kept because the overlap row allows no longer pulse at ss_hot. The offset runs therefore find the zero from a parabola through three points 4 ps apart around it. The old secant through 0 and 20 ps was 1.6 ps off at tt.

**Hold leakage at ss_hot.** An slvt hold device leaked 2.8 nA into VC with up set during hold, because the dump's drop appears across it. An lvt device of 64 fins leaks 0.6 nA.

**Slow settling from power-up.** The bias and the servo took 60 ns to settle after the supply ramp, longer than the 25 ns for which the loop benches hold the pump. Smaller integrating capacitors (0.2 and 0.25 pF) settle them within 15 ns.

**Offset runs: brace arithmetic on a negative parameter.** In a B source, {tfirst + shift0} with shift0 negative came out as if the sign were reversed, so every cycle after the first had the wrong shift. Each parameter now stands alone in its braces, and the steps are computed in the script.

**Offset runs: time step too small at ibias.** With a maximum step above 5 ps ngspice stopped at the first clock edge with a time step of 2.5e-23 s at ibias. Tighter abstol and chgtol cleared it at 20 ps, but that step moved the charge by 0.7 ps at tt, so the runs keep 5 ps.
