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

**Reference placed from a node voltage.** A reference source whose first edge was read from a node (so that the control block could move it during the run) failed at the first time point. A later version, which timed two feedback edges and then moved the reference, let DN stay on between those edges and discharge VC. Fix: a short probe run finds the first feedback edge after the counter's restart, and the main run, identical up to that edge, places the reference relative to it. Later (commit 42dac6d) the ten-cycle run drops its probe, which repeated the 25 ns restart: the deck stops at the first feedback edge after the restart, moves the reference and the hold's end, which are node voltages in nanoseconds from 1 µs so that the solver's first guess of zero gives their sources no slope, and resumes. The pump stays held until 0.5 ns after that edge as before. At ss_hot every ten-cycle figure matched the probe run's (first error -52.1 ps, last -27.36 ps), at 3.7 CPU minutes against 6.1 (loop bench at ss_hot, run lp_ss1). KLU, which runs the whole-loop deck about a fifth faster, also ran the offset deck 37% faster at ss_hot, but at tt seed 14's operating point failed with it ("trouble with node ibias"), so the offset deck keeps the default solver.

**Detector state left from power-up.** In the first ten-cycle run at ss_hot, fb rose during the supply ramp before the restart took hold, DN latched, and VC fell 10 mV before the first reference edge, so the run started 300 ps off. Fix: the bench holds the pump until 0.5 ns after the first feedback edge and places the reference 50 ps behind that edge, so the first reference edge clears the detector while the pump is held, and the next cycle starts from a clean 50 ps error.

**Ten-cycle correction judged on the filter.** The first check of the ten transistor cycles compared the sign of the change of C1's voltage with the sign of the mean phase error. At ff_cold the whole deck's ring runs about 0.2% slower than the ring bench's at the same VC, the error crossed zero within the ten cycles, and the two signs disagreed although the loop corrected properly. Fix: each cycle whose error is over 10 ps is judged by the detector's up pulse minus its down pulse, which must have the sign of that cycle's error.

**Second subcircuit in a file dropped.** The dummy tap load was first written in the same file as the prescaler, and the cell netlist that the sign-off run builds for a bench keeps only each cell's own subcircuit and what it instantiates. Fix: tapload is a cell of its own in circuits/tapload.sp.

**CI over its CPU budget on an oversubscribed machine.** The CI run of 98a6b6d took 256 CPU minutes: signoff started as many benches as there are cores (8), and each ran two ngspice, so 11 to 14 processes shared 8 cores and every run's CPU time rose by up to twice its quiet figure (the spacing bench 6.4 CPU minutes at tt there, 3.1 alone). Fix: make check gives signoff one bench for every two cores (at least two at once); with that and the model's breakpoint fix (Loop model), the CI run of 8167ac9 took 129 CPU minutes and 24 minutes of wall time on 8 cores.

**CI failing on the landing machine with a row this machine met.** The CI of f9c56e0 ended SIGNOFF FAIL on the landing machine after 19 minutes, with one failed row of the specification that is not on the pending list, while three runs of the same commit here met every such row with identical figures, once from a clone at another path with HOME empty. The failing row was not in the part of the output that could be read. The thinnest margin in those runs was model_phase_step at ss_hot, 19.54% against 20%, and that figure moves with the lock voltage's last tenth of a millivolt, so a machine whose arithmetic differs in the last bits can cross the limit. Fix: the model takes the detector's charge against skew (Loop model), which brings model_phase_step to 2.1 to 2.6% at every corner, and the Python packages are pinned to the versions of the runs here. The cause on the landing machine is not confirmed.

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

## Loop model

**Counter edge search at the rounding floor.** The first model took 25 s for a 10 us run instead of 0.5 s. The Newton search for the ring phase of the next counter edge asked for 1e-12 cycles, about the rounding of the phase from the matrix exponential, so many searches ran to their iteration limit. Fix: the search stops at 1e-11 cycles or when its step falls below 1e-21 s.

**Sample at the stop time lost.** A free run sampled at 1 ns to 40 ns returned 40 samples, not 41, because the sample times were summed one period at a time and the last one rounded past the stop. Sample times are now computed from their index, and one that rounds past the stop is taken at the stop.

**Long first compile.** The first call compiled for 34 s, 11 s of it in the matrix exponential, which used NumPy array expressions on 5 by 5 arrays. Written as plain loops, with a table search of its own in place of np.searchsorted, the whole model compiles in about 23 s. The compiled code is cached beside the package when that folder is writable.

**Ring segments swapped for ever at a breakpoint.** In the CI runs of 98a6b6d and a33311e the model bench at ss_hot never finished its logic cases (signoff stopped it after 20 and 40 minutes of wall time); the cold start at N = 10 stopped at 1.067 us. VREG had crossed the ring table's 0.375 V breakpoint upward, and over the rest of the step it came back under it as VC fell. The crossing root was then sought from the breakpoint that VREG started on, which gave a step of zero and the lower segment, where the step ended above the breakpoint, which gave zero again and the upper one, for ever. Fix: the kernel bounds VREG's range over a step from its own dynamics (it moves toward VC's range by at most 1 - exp(-w h) of the distance), and a step that starts on the bound it ends beyond, or whose range reaches the other bound, is halved rather than rooted. The five logic cases at ss_hot now take 18 to 20 s each, and the test of the model starts VREG under a breakpoint with VC above it and falling (it fails on the old kernel by its time limit).

## Logic

**Freeze flag sampled at the aligned edge.** The watchdog sets its freeze flag on fb falling edges, and the first version took it into the reference domain on reference falling edges, which coincide with fb falling edges in lock. The flag is now sampled on reference rising edges, half a period away from where it changes.

**Phase error at the end of a record.** With the tt parameter file from the model bench, the feedback edge leads the reference by about 4 ps in lock, and the aligned case's 10 us run ended between a feedback edge and its reference edge. That feedback edge was paired with the reference a period earlier and read as 3996 ps. Feedback edges with no reference edge within half a period on the record are now left out.

**LOR count checked only to a window.** The logic bench's reference-loss case accepted LOR on any of the 8th to 10th feedback edges from the first missing reference edge. The watchdog sets it on exactly the 10th (8 counted cycles after the two edges its synchroniser takes), so a LOR_CYCLES of 7 put LOR on the 9th edge and still passed. The case now requires the 10th edge, and a fault with LOR_CYCLES = 7 fails it.

## Regulator and ring

These came with the narrower control window (0.30 to 0.45 V), the regulator's noise and offset budgets and the ring's start-up runs. Figures are from the regulator and ring benches (schematic).

**Regulator input noise.** The input noise was 8.3 nV/rtHz at ss_hot and 6.5 at tt, against the 4.3 that the jitter budget allows the regulator. Eight devices gave about 3 nV/rtHz each at ss_hot: the input pair, its two diode loads and the four mirror devices, all in weak inversion at 60 uA. The input pair alone gave 4.4.
- Mirrors in strong inversion (8 to 16 fin loads at 180 uA a side) took the input pair's drain headroom. From VC = 0.375 V up, the pair went into triode at tt and ss_hot, the loop gain collapsed, and the offset reached -18 to -125 mV with 23 to 775 nV/rtHz of noise.
- Fix: 200 uA in each side of the pair, a source resistor under every mirror device (50 mV across the PMOS ones and 115 mV across the NMOS ones at tt), and output mirrors at twice the load current. Degeneration lowers the mirrors' share of noise and offset for much less headroom than strong inversion takes. The largest density from 1 to 125 MHz over VC = 0.28 to 0.45 V is now 3.6 nV/rtHz at ss_hot.

**Regulator offset.** With 10 mV sigma on every device, VREG - VC had a sigma of 18.4 mV over the 20 seeds (regulator alone, tt), and short ring runs at the three corners gave about 25 mV (Design review of the plan, finding R3-7). Every mirror device in weak inversion added about as much as an input device. With the degenerated mirrors the sigma was 12.5 mV at tt in the ring bench, with every device of the bias, regulator, ring and taps mismatched, which is what the input pair alone gives. On the merged circuits (the pump's branch changed the bias block, whose vbn sets the regulator's tail) the same bench gives 15.8 mV at tt, 16.0 at ss_hot and 15.7 at ff_cold, inside the 18 mV row; what added the 3 mV has not been traced.

**Regulator phase margin at the lower clamp.** Once the OTA was scaled up, the margin at VC = 0.28 V fell to 33 degrees at ff_cold (40 at tt), because the degenerated mirrors' poles moved down toward the unity-gain frequency. A 150 ohm resistor in series with the Miller capacitor puts a zero near unity gain, and the margin is now above 84 degrees at every level and corner.

**VREG lifted in power-down.** With the 2 pF Miller capacitor, a 1 ns supply ramp lifted VREG to 0.35 V with the regulator disabled, and the ring ran before the enable. The 8-fin pull-up could not hold the pass gate at VDD against the capacitor while VDD rose. Noff is now 32 fins and Npd 256. VREG still rises to about 0.18 V during so fast a ramp at ss_hot, but is under 10 mV 2.5 ns after it, where the start-up runs raise the enable.

**Ring start-up criterion too tight.** The first start-up check asked for three full-swing differential rises within 3 ns plus three periods of the enable. At ff_cold the regulator takes about 3 ns to bring VREG up, and the ring then stays up to 3 ns in its common-mode state (r0 and r4 together at half of VREG) before the differential mode grows, so 4 of 21 runs missed the limit although every one of them started. A 12 ns limit then failed the nominal run at the slow-cold crossing (ss, -40 C, 0.665 V), which has no offsets to tip it out of the common-mode state and made its third rise at 12.8 ns. The limit is now 20 ns, well inside the 64 reference cycles that the sequencer waits, and runs are made that long only where the ring has not started sooner.

**Ring latched at the fast-hot crossing.** At ff, 105 C, 0.665 V, seed 20 came up in the common-mode latched state (r0 at 35 mV and r4 at 15 mV for the whole 24 ns after the enable), while the other 20 runs there and all 84 at the three corners and the slow-cold crossing started. Each single-ended path is a loop of eight inverters, and keepers at 0.31 of the inverters cannot make that state unstable without stopping the ring. Fix: the 64 fF fixed capacitor of r4 to r7 now returns to VREG instead of ground, so the rising VREG lifts one side of every stage and starts the ring differentially. The loading in operation is unchanged because VREG is decoupled, and no device was added. Seed 20 and the nominal run now start within 3.7 ns of the enable there. The case stays as the ring_startup_fast_hot row.

**Ring latched again at the fast-hot crossing with the balanced lift.** The ring bench at the fast-hot crossing on d801ee2 found seed 5 latched (r0 at 22 mV and r4 at 29 mV with VREG at 0.316 V, 2.36 mA through the ring, for the whole run), and the ring_startup row missed there. The balanced lift of the spacing fix (Output spacing, VREG ripple from the ring's start-up lift) had been run there only on the nominal ring and seed 20. Its share of the running mode is the sum over the nodes of each lift times its node's phase, which is the same sum that sets its ripple at the ring frequency. Cancelling the ripple therefore left the lift nothing to start the ring with. VREG comes up in about 1.5 ns, all nodes rise together, and near 0.25 V the offsets tip the ring into one of the two latched states before an oscillation can build. Start-up runs of the ring bench's own start-up function with the bench's draws (an uncommitted script, band 0 at VC = 0.30 V) found seeds 5, 42, 65, 70 and 76 of seeds 1 to 80 latched there.
- Fix: a kick cell in the ring. Two PMOS pull-ups from VREG on r4 and r5, whose gates follow VREG through 100 kohm and 50 fF (5 ns), drive the ring toward the running state that the ring bench sets by .ic while VREG rises, and are off once it has settled. r4 and r5 lie three inverters apart on each eight-inverter path, so the pull is orthogonal to both latched states.
- Sizes tried, on the same 80 seeds: 16 fins with a 2 ns lag started seed 5 but latched seed 12, 32 fins with 2 ns latched seeds 65 and 70, 32 fins with 5 ns latched seed 69, and 48 fins with 5 ns started all 80 (slowest 4.3 ns after the enable, also with the trim below).
- The kick devices' drains (1.6 fF each at tt, from a ramp on one device) return to VREG. Without a trim the largest PH error at tt rose from 0.40 to 0.58 ps, so r4 and r5 now give up 1.6 fF of their fixed capacitor, r4 from its lift.
- The spacing bench powers up from the ring's running state and times its first band 2 ns later, while the kick was still on. With the trim its search then stopped ("the ring does not speed up with VC"). Its start state now sets the kick node at VC, so the kick is let go from the start, as the ring bench's .ic start has it.
- The kick cell's devices are drawn after the ring's stages and banks, so the ring bench's seeds keep every offset of the bias, regulator and ring, and only the taps' level shifters move. Seed 5 still latches with those draws when the kick's gates are tied to VREG, so the ringstart bench's seed 5 is the same case. It is added to the ring_startup_fast_hot row.
- In the spacing bench the draws of the taps, switches and buffers move, and its worst seed became seed 13 at 7.15 ps. Run with every other device's offset kept from d801ee2 (an uncommitted copy of the bench), the worst seed is seed 7 at 8.47 ps against 8.43, and the sigma 3.04 / 3.27 ps against 3.04 / 3.28.
- Runs at 8716edf: the ringstart bench at the fast-hot row's conditions (nominal, seeds 5 and 20, slowest 3.33 ns), the ring bench at tt, ss_hot, ff_cold and both temperature crossings (no failures, slowest 7.43, 7.02, 7.69, 3.95 and 15.26 ns, every row met and within 0.2% or 0.07 mV of d801ee2 where both were measured), the spacing bench at tt (nominal 0 to 90 degree error -0.14 / +0.15 ps, largest PH error 0.44 ps) and the regulator bench at tt. The VREG ripple at the ring frequency at band 6 and VC = 0.378 V is 0.105 mV against 0.114 (uncommitted ring runs at tt). The model, loop, spur, refstop and clockswitch benches, the spacing bench at ss_hot and ff_cold and the passive crossings were not run on it. The loop, refstop and clockswitch decks power up from zero and now see the kick for the first 10 to 20 ns, which was not checked. A restart soon after power-down, which meets a partly charged kick node, was not simulated.

**Mismatch repeated across instances.** An offset drawn on a subcircuit definition repeats in every instance of it, so the four ring stages, the eight bank cells and the four level shifters would have had identical offsets. The ring bench now gives every instance its own copy of its subcircuit before the offsets are drawn.

**Start-up bench.**
- The ideal IBIAS source had no path once the bias block blocked it in power-down, and ngspice stopped with a time step too small. IBIAS now comes from a PMOS mirror, as from the SoC's bias generator.
- At ff_cold every start-up run stopped with a time step too small at a 20 ps maximum step, where a ring node crossed ground, and passed at 18 ps. Ring runs now cap the step at 10 ps (see below), and a run that stops this way is repeated with a 10% shorter step.
- Seeds whose rings ran slower than the nominal ring were first counted as not started, because the run, sized from the nominal period, gave them too few cycles to time. The start-up verdict and the timing are now separate, and runs leave room for seeds 15% slower.

**Ring bench run length and CPU time.** The old run length, fixed from an estimate, gave too few edges for a slow ring (band 0 at 0.30 V at ss, -40 C). Runs are now sized from the frequency expected from the band's previous point, at 50 steps a cycle, and repeated where the ring gives too few cycles. With the start-up and seed runs added, the bench first took 12.6 CPU minutes at tt and 14.4 at ff_cold. Two changes brought it to 7.9, 8.1 and 7.4 minutes at tt, ss_hot and ff_cold, with the start-up runs raising the enable 2.5 ns after the supply ramp:
- Timing four cycles after 1 ns of settling (three after 0.6 ns for the seeds), and sizing each band's first run from the bands already measured.
- A 10 ps cap on the step. Above about 10 ps, Newton took 10 iterations a step on the ring's edges against 4 below it, so a slow ring at 50 steps a cycle (18 ps) cost 13.1 s against 7.7 s at 12 ps and 8.1 s at 9 ps (band 0 at 0.30 V, ff_cold).

**Regulator deck under signoff.** Including circuits/ring.sp in the regulator deck defined the ring's stage and bank subcircuits a second time once signoff added the cell netlist, and ngspice failed on their parameters. The deck takes the ring from the cell netlist alone.

**Ring started late and with a weak kick in the start sequence.** The ringstart bench brought VC, the band pins and the supply up in 1 ns and raised the enable 3.5 ns later, but the sequencer raised the bias and regulator enable and the preset on the same reference edge. In the chip VREG therefore followed VC up as the preset charged C1. The bench rewritten in that order (an uncommitted version on cca8e60 with the supply and IBIAS up, band 4, en, regen and pre rising together through 2 kohm, VC from 0 V through the preset block into the filter, the pump idle in hold and a 10 ps step) showed VREG held near 0 V until VC passed about 0.1 V and then rising at about 30 mV/ns. The kick's gates lagged VREG by 78 to 105 mV at the fast-hot crossing, and the ring made its third full-swing rise at VREG of 0.18 to 0.20 V. Every run started in its running mode, but late:

| condition (same-edge order) | runs | start after the enable (ns) | kick gate drive (mV) |
|---|---|---|---|
| ff, 105 °C, 0.665 V | nominal and 20 seeds | 10.2 to 14.0 | 78 to 105 |
| tt devices, 105 °C, 0.665 V | nominal, seeds 5 and 20 | 14.5 to 16.8 | 96 to 107 |
| ss_hot | nominal, seeds 5 and 20 | 20.7 to 23.8 | 98 to 110 |

All three ss_hot runs missed the 20 ns start-up limit. The preset's time constant (28.9 ns at ss_hot) sets the delay, so no kick could bring the start inside the limit.
- Fix: the sequencer raises regen 33 reference cycles after en and pre, halfway through the 64-cycle preset and 4.6 time constants into it at ss_hot. VREG now rises in 1.0 to 1.5 ns from a settled VC, the kick's gates lag it by 245 to 330 mV, and the slowest start is 3.56 ns after regen (datasheet, Ring, ringstart bench at bf32414). With a one-cycle preset, which only the clock-switch bench's wrapper uses, regen still rises with en.
- The ringstart bench now starts from the operating point with the bias and preset on and raises regen at 0.5 ns. A run from VC = 0 V through the whole 132 ns of preset (ss_hot, nominal, 5 ps step, an uncommitted copy of the deck at bf32414) reached regen with VC at 0.3564 V against the operating point's 0.3587 V, and started 3.575 ns after it against 3.561 ns, with 272 mV of kick drive against 274 mV.
- The start thresholds follow VREG: r0 - r4 must cross plus and minus half of the VREG of that instant, never less than 25 mV, since VREG is still rising during the first rises. The bench also checks the mode, each rK lagging r0 by K eighths of a period to within an eighth over three cycles (the third-harmonic mode puts r1 a quarter period off). The worst lag error was 4.0% of a period.
- The logic bench gives 0 failures at tt and the same lock times as cca8e60 except the target at the low end of a band, 1.751 against 1.756 µs (logic bench at 573bea6). It now fails a case whose regen rises before 32 cycles of preset, and the old logic failed 22 cases under that check. The flow at tt gives 0.138 ns of setup slack and 0.019 ns of hold slack with 1726 cells, against 0.142, 0.020 and 1685 at cca8e60 (flow bench at e3f9c1a).
- Simulation: with the bias, preset and pump servo on, the operating point of seed 5 at ff_cold failed (gmin and source stepping both failed) until every node had 1 Tohm to ground (.options rshunt), which left the fast-hot nominal start time unchanged to 0.1 ps. At ff_cold seed 2 stopped with a time step too small at 8, 7.2 and 6.5 ps and ran at 5 ps. At the fast-hot crossing (nominal, seeds 5 and 20) 5, 8 and 10 ps gave start times within 2.1 ps of each other, and 16 ps stopped. The bench runs at 5 ps and retries at 0.7 of the step.

**Operating point and time steps with the new level shifter.** With the keepers and gated pull-ups, the model bench stopped at tt in its ring run at band 0, VC = 0.338 V (time step too small at 20 and 10 ps, cca8e60), and at three of the four crossings, and the ring bench at ff_cold found no operating point. The old shifter ran the tt case at 20 and 10 ps. A pull-up stack node of a shifter floats when both of its devices are off (cold, high VREG), and the tt run stopped as one shifter's keepers flipped. The ring decks now put 1 Tohm from every node to ground, and a failed ring run is repeated at half and then a quarter of its step. The operating point still failed at -40 °C in runs of the model bench at ss_hot, because the ideal 10 µA IBIAS source drove its pin to volts while ngspice stepped the sources. IBIAS in the ring decks now cannot pull its pin above VDD (10 µA times tanh of its headroom over 50 mV, exact to 1e-5 at the pin's 320 mV or more). First guesses of the taps' and VREG's levels each mended some failing cases and broke others, so none is kept; a run whose operating point fails is run again with the option that goes straight to gmin stepping. Ten failing cases, run again outside the benches, all pass with the decks as they are and with that option. Setting all eight ring nodes at the start also found the operating point, but it left VREG further from its level, and the ring bench's worst seed for range_high fell by 2 to 4% at the three corners and to 3.825 GHz at the slow-cold crossing (ring bench at 5db3188). Seed 1's top-of-range run at ss_hot ended with VREG 5.6 mV lower than from the four-node start, and in both its VREG still rose by 3.5 mV over the last 0.3 ns of its 1.6 ns. The spur bench, whose lock voltage comes from the same ring runs, stopped on its own settling check at tt and on an operating point at ff_cold (CI run of 6985791), and met its row again at both, -105.0 and -104.5 dBc, with the four-node start (spur bench at ce070e4's decks). The four-node start is back. The ring bench's runs end before VREG has settled, and their figures carry that (found here, not mended in this change). The ring frequencies of the failing runs at 5 ps moved by under 0.3% with the eight-node start (runs outside the benches at tt and three crossings).

**Refstop lock search at ff_cold with the new level shifter.** The refstop bench finds the lock voltage with ring runs at its deck's own 7 ps step. With the keepers, ring runs of band 4 at ff_cold stopped on a time step at 7, 6.79 and 6.58 ps, and the retry at half the step ran about 0.5% faster, so the search mixed the two steps and found no lock voltage within 0.5 mV (CI run of ce070e4: 4.0105 GHz at 0.39681 V at 3.5 ps against 3.9854 GHz at 0.39624 V at 7 ps). The bench now steps at 4 ps, with 3 ps for a retry of its deck. It gives 274.2, 184.8 and 287.9 mV at tt, ss_hot and ff_cold, as before, in 3.4 to 4.0 CPU minutes a corner against 1.8 to 2.7 (refstop bench at 4f2d613).

## Model bench

**Ring runs stopped at long steps.** Ring-level runs sized at 50 steps a period took a maximum step of 31 ps at 0.8 GHz and stopped with "timestep too small" at the bias nodes (tt, band 1, VC = 0.30 V). The maximum step is now capped at 20 ps, a failed run is repeated once at half its step, and the block decks carry the 1 fF wire load on IBIAS that the top level has. The detector deck failed the same way at 20 ps, and at ff_cold at 10 ps on its first reference edge, so it runs at 10 ps and a failed run is repeated at 5 ps.

**No operating point for the divider delay at ss_hot.** The prescaler's and counter's dynamic nodes left ngspice without a DC solution at ss_hot even with a 10 Gohm shunt on every node. The divider run now starts from zero with the supply ramped, as the loop decks do, and releases the counter at 4 ns.

**Regulator bandwidth from two samples.** VREG averaged over each ring period gave only two samples between 20% and 80% of a 5 mV step at 4 GHz. VREG is now averaged over a sliding ring period sampled eight times a period, and the first-order fit starts one period after the step.

**Ring frequency depends on the time step.** With trapezoidal integration the ring at 4 GHz runs 0.19% slower at a 5 ps maximum step than at 1 ps, and 0.02% slower at 2 ps. The whole loop runs at 5 ps, so a model from finer runs would start every comparison with a frequency step of 0.19%. The lock band's points near the lock voltage are therefore measured at the loop decks' 5 ps step at every corner (the settling deck's oscillator is fitted to the same points), and settle for 2.5 ns, because the bank capacitors' bottom plates take a few ns to reach their level.

**Power-up kick on VC.** In the whole deck VC falls about 0.1 mV below its initial value while the supply and bias come up, which is 290 ppm of frequency at tt. The lock search on the whole deck finds the initial value that gives 4.0 GHz after the kick (two runs at tt), and the model starts from the VC and VC1 of the transistor run at its first feedback edge.

**Model stalls on a ring-table breakpoint.** A model run in lock took minutes when its lock voltage lay on a point of the ring table, because the model steps the ring phase in 1 ps pieces while VREG may cross a point of the table. The near-lock points are kept at least 0.5 mV away from the lock voltage, with two points 1.5 mV either side of it.

**Long hold in one model run.** model.hold_run sized its edge buffer from the run's length and the fastest ring, and asked for 365 GB for a hold of 20 s. The hold margin steps a model.Loop with next_event instead, which reaches the end of the hold in one step because the counter is held and the reference stopped. With the regulator on, that step still ran for more than 7 minutes, because VC drifts across the ring table's points at a few mV per ms and the model approaches each such crossing in 1 ps pieces. The hold runs with the model's regulator off, which changes nothing at VC.

**Model against the loop runs.** The model misses the phase-step and frequency-step runs by more than the specification's 20% at every corner (loop bench: tt whole transistor loop 21.6% and 28.3%, ss_hot settling run 25.0% and 30.5%, ff_cold settling run 21.3% and 34.3%). Near aligned clocks the transistor detector and pump put more charge on VC in each cycle than the pump current times the net pulse width: 0.24 fC at tt, 0.32 fC at ss_hot and 0.19 fC at ff_cold on the detector bench with VC held, so that they balance with feedback 6.5, 10.3 and 4.1 ps early. The model's parameter file has no place for that charge. Carried into the model as a constant current into VC (charge over one reference period), it brings the figures to 6.8% and 12.8% at tt, 6.6% and 3.0% at ss_hot, and 10.7% and 17.3% at ff_cold (the loop bench prints them as the _with_offset figures). Not fixed: the model's detector needs a charge-offset figure, which changes the parameter file's format.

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

**Detector pulses that stay below VDD/2.** With the three-stage reset the lock pulses are runts, and at about 15 ps of skew the later side's pulse never reached VDD/2, so the detector run stopped on a cycle with one pulse. The on-time is now fitted over the cycles that show both pulses (the aligned cycle must), and every cycle's charge still counts.

**Detector charge missing from the model.** The model missed the loop runs by 21 to 34% because the detector and pump put about 0.25 fC a cycle on VC near aligned clocks beyond the pump current times the net pulse (switch charge at each reset). The parameter file now carries it (detector.charge_c, the measured charge at zero skew less the up and down currents' difference over the on-time), and the model puts it on VC at each reset while the pump runs.


**A stretch row on the pending list.** signoff/pending listed jitter_stretch beside jitter. A stretch row is printed and gates nothing, so nothing failed under its pending row, and signoff failed the run for the stale row. The row is gone; the jitter row's reason names the stretch row.

**Too few pulse pairs at ss_hot.** At ss_hot the receiver puts the reference about 7 ps behind the feedback edge in the detector run, and only the cycles within about 10 ps of alignment show both runt pulses at mid-swing; with skews 10 ps apart two such cycles remained, and the model and loop benches stopped there ("at least 3 points are needed near zero"). The detector runs now step the skew 5 ps apart out to 20 ps.

**Hold sweep not converging at ff_cold.** The pump's DC sweep in hold with up and dn low stopped at VC = 0.32 V with "trouble with node ibias": the bias loop needed more than ngspice's default 50 iterations at a sweep point. The pump's DC deck now allows 200; a higher limit lets the solver go on and moves no converged point.

**Bandwidth low at ss_hot.** The model bench at ss_hot gives 3.21 MHz at N = 16, band 7 at the window top (0.45 V), against at least 4, and 3.97 MHz at that corner's own N = 16 lock point. Icp·Kvco/N there is 0.37 to 0.54 of the tt design point. Three things add up: the pump's current follows VDD/rscale (0.73 of tt at ss_hot, so that Icp·R holds), the ring's gain falls as VC rises within a band, and the table sets each band's code where tt locks it, at a lower VC with a higher Kvco than ss_hot's. Raising the whole table does not serve: ff_cold's largest bandwidth is 13.57 MHz, so the table can rise by 1.18 at most, and ss_hot needs 1.25. The fix to try is a pump current that rises with VC as the ring's gain falls; the row stays on the pending list until then.

**Detector run stopping at ff_cold.** With the skews 5 ps apart, the loop bench's detector run at ff_cold stopped with "timestep too small" at IBIAS at 68 ns, at 10 ps and again at 5 ps. The retry now runs at 5 ps with the offset runs' tighter tolerances (abstol 1e-13, chgtol 1e-17); on that run the charge at zero skew came out 0.258 fC, against 0.272 fC at a 2 ps step.

**Model against the loop runs, with the detector's charge.** With the charge per cycle in the parameter file the model meets the phase-step runs (15.6% at tt on the whole transistor loop, 19.7% at ss_hot and 7.6% at ff_cold on the settling runs) and the frequency step at ss_hot (13.2%), but misses the frequency step at tt by 37.4% (64.4% before each response's mean before the step is taken off). Both runs start at the whole deck's lock voltage, 0.3775 V, where the model's ring table for band 6 runs 600 ppm slow; the model's own lock voltage is 0.1 mV higher. From aligned edges the model's feedback then drifts to 6 ps late in the 20 cycles before the step while the transistor loop stays within 1 ps, and the 0.1% step is only 1.7 times that frequency error. The table's points come from the ring bench's circuit, which runs slower than the whole deck by about 0.1 mV of VC at 4 GHz; why is not traced, and its dummy tap loads, lighter than the prescaler's clock pin, would move it the other way. At ff_cold the two responses agree before the step, and after it the settling run's error peaks at 11.0 ps against the model's 16.6 ps (61.7%); that cause is not traced either. Second recorded attempt at this row.

**Detector gain near lock missing from the model.** With the constant charge per cycle the CI run of 8167ac9 still missed the frequency step by 45.2% at tt and 61.1% at ff_cold (phase step 12.0, 19.5 and 6.6% at tt, ss_hot and ff_cold). After the 0.1% step the model's error peaked at 25.2 ps against the transistors' 18.8 at tt and 17.5 against 12.3 at ff_cold, taking each response from its mean before the step, and after the phase step its error crossed zero 2 to 7 cycles late. Near aligned clocks the later pulse is a runt, and the detector run's charge per cycle departs from the pump current times the net pulse by -0.35 to +0.72 fC within 20 ps of alignment at tt, against 0.27 fC or less beyond 40 ps. The charge therefore rises 1.3 to 2.2 times as steeply as Icp near lock, and the model's loop was slower than the circuit's. Rerunning the model on that CI run's saved transistor responses with the pump scaled by 1.3 gave 13.0% at tt and 28.7% at ff_cold on the frequency step, and 6.9 and 9.2% on the phase step.
- Fix: the parameter file (format tetvane-model-2) carries the detector run's charge beyond the model's ideal pulses as a table against the skew, and the model puts it on VC at each reset in place of the constant charge. It is scaled with the pump's mean current at the cycle's VC and code. A detector run at code 10 at ss_hot supports the scaling with the code (its departure near 20 ps of skew 0.62 to 0.67 of code 14's, against a current ratio of 0.71). A run at VC = 0.43 V changed the curve's shape, which the model does not follow.
- The detector run now steps the skew 2.5 ps apart out to 25 ps, and always runs at the loop decks' 5 ps step with the tighter tolerances, so the retry at 5 ps is gone. At ss_hot the 10 ps step it took before put the charge near 20 ps of skew 0.2 to 0.3 fC further from the ideal pulses, and 2.5 ps agreed with 5 ps within 0.01 fC.
- Loop bench at commit 389693a: phase step 2.4, 8.0 and 2.1%, frequency step 12.6, 4.3 and 17.1% at tt (whole transistor loop), ss_hot and ff_cold (settling runs). The model's error now peaks at 20.0 ps against 18.8 at tt and 12.9 against 12.3 at ff_cold, and crosses zero with the transistors' after the phase step at tt and ff_cold. The model bench at tt at commit 93afd75 gave the same lock and relock times as before (1.756 and 0.48 us).
- At ff_cold the margin is small and may be partly fortuitous: a curve measured at that corner's lock voltage (0.396 V) instead of the window's middle gave 26.3% on the saved responses. Third recorded attempt at this row.

**Phase-step run length from a model that was not in lock.** The loop bench sized the tt phase-step run from the model started at the whole deck's lock voltage, where the model's ring table runs 600 ppm slow, so the model's error overshot to +15 ps and took 31 to 36 cycles to stay within 12.5 ps; after the detector's skews moved to 5 ps steps, a 0.1 mV change made it 51 cycles (about 30 CPU minutes for the run). The model now starts at its own lock voltage for this estimate, a pure phase step as the circuit's is, which gives 11 cycles at tt and leaves ss_hot (18) and ff_cold (8) where they were.

## Output spacing

**VREG ripple from the ring's start-up lift.** The spacing bench gave a nominal 0 to 90 degree error of +4.3 ps on rising edges and -4.3 ps on falling edges at tt, with both output paths equal within 0.01 ps, so the error came from the taps. The ring's own phases were 29 to 34 ps apart against 31.1. VREG carried 12.3 mV of ripple at the ring frequency (24 mV peak to peak), because the 64 fF fixed capacitors of r4 to r7 returned to VREG and those of r0 to r3 to ground. A capacitor to ground draws its charge from VREG as its node rises, and one to VREG as its node falls, which is when the complementary node rises, so all eight drew in the first half of the cycle. With every return at ground the ripple is 0.18 mV, but the lift that starts the ring at the fast-hot crossing is gone. Fix: the lifted side alternates from stage to stage (r1 and r6 with all 64 fF, r4 and r3 with 26.5 fF, the rest to ground), so the charges cancel at the ring frequency and the lift stays orthogonal to both latched states. The ripple is 0.18 mV and the nominal error -0.20 and +0.16 ps at tt. The ring bench and the regulator bench at tt and the ringstart bench at the fast-hot crossing meet their rows with it (start-up within 3.1 ns of the enable there). The ring bench at ss_hot and ff_cold, the model bench and the loop bench were not run again on the new lift.

**Repeated stop time in ngspice output.** With the new lift the ringstart runs at the fast-hot crossing stopped at 12.795 ns with a 10 ps maximum step, and ngspice wrote that stop time twice, the two rows differing in the 13th digit. The waveform reader rejected the record (time does not increase) although the ring had started. A stop time that lies on the run's own step grid does this (12.791 and 12.796 ns do not). The reader now drops the earlier of two rows that repeat the last time, and still rejects a repeat anywhere else.

**Spacing error under mismatch (open).** The spacing bench misses the 4 ps row at every corner, with the nominal error under 0.4 ps. Figures are from the schematic, 20 seeds with a 10 mV sigma offset on every device of the ring, taps, both clock switches and both buffers.

| figure (spacing bench) | tt | ss_hot | ff_cold |
|---|---|---|---|
| band, VC (V) | 6, 0.378 | 7, 0.386 | 5, 0.373 |
| nominal error, rising / falling edges (ps) | -0.18 / 0.18 | -0.17 / 0.12 | -0.30 / 0.36 |
| sigma over the seeds, rising / falling (ps) | 3.75 / 4.14 | 3.21 / 4.06 | 4.36 / 4.21 |
| worst seed (seed 16, rising edges) (ps) | -11.26 | -9.78 | -12.88 |

The architecture's budget is 1.2 ps sigma, 0.8 ps of it for the ring and 0.6 ps for each output path. We split the offsets by block at tt (6 seeds each) and then moved one device at a time by +10 mV:
- Ring inverters, about 2.5 ps sigma on either edge. The devices that drive r5 and r2 move the spacing by 1.2 to 1.6 ps each, because the ring runs near threshold at 0.38 V, and the keepers and bank add under 0.5 ps.
- Tap level shifters, about 2 ps. The input devices (Nina, Ninb) move their edge by 1.35 ps, because a 10 mV threshold shift meets a ring edge of about 7.5 mV/ps. The weak pull-up (Nlatcha) adds 0.96 ps to the falling edge.
- Clock switches and output buffers, about 0.5 ps each, inside the 0.6 ps budget.

Equal tap loads, fewer gates or lower-Vt devices in the path would act only on the last 0.7 ps. Meeting the row needs the ring's and the taps' shares cut by about 2.5 times each. Since every instance draws 10 mV whatever its size, that takes a change of topology (taps that compare r0 with r4 rather than with a threshold, a ring whose nodes are each driven from more than one stage) or a correction loop, which the architecture has to take up. Not attempted here.

**No operating point of the spacing deck.** With the supply up at t = 0, ngspice found no operating point of the whole spacing deck at ss_hot and ff_cold (trouble with node ibias, then source stepping and the transient operating point failed). The first run of each corner now powers up from zero without one (uic), as the loop bench does. Every later run starts from the last node voltages of the one before, which ngspice holds while it finds the operating point in four iterations.

**Slow bank plates in the spacing bench.** The off capacitors' bottom plates settle with time constants of 2 to 7 ns through their weak hold devices. A run started from the ring's .ic state pumps each node's plates to a different level, which left a 0 to 90 degree error decaying from 1.2 ps at 1 ns to 0.3 ps at 3.5 ns, and a search run 0.5 ns after a band change measured a frequency still drifting by 0.5%. The bench's runs follow one another in each band from the state of the one before (7.5 to 12 ns of settling before the seeds), and a run in a new band settles 2 ns before it is timed.

**Differential tap inputs (spacing attempt, reverted).** Each input device of the level shifter had its source moved from ground to the complementary ring node (Nina's to r4, Ninb's to r0), so it turns on when the two nodes differ by its threshold and sees twice the ring's edge rate. Spacing bench, 20 seeds, on f9c56e0 with the change:

| figure (spacing bench) | tt | ss_hot | ff_cold |
|---|---|---|---|
| band, VC (V) | 6, 0.383 | 7, 0.393 | 5, 0.378 |
| nominal error, rising / falling edges (ps) | -0.19 / 0.18 | -0.34 / 0.32 | -0.22 / 0.27 |
| sigma over the seeds, rising / falling (ps) | 2.68 / 2.76 | 2.41 / 2.91 | 2.92 / 2.70 |
| worst seed (seed 10, rising edges) (ps) | 7.23 | 6.39 | 8.01 |

With the offsets on one group at a time at tt (20 seeds each), the ring gave 1.72 / 2.35 ps, the taps 1.13 / 1.87 and the switches and buffers 0.58 / 0.41. Moved alone by 10 mV, a tap input device now moves its edge by 0.95 ps (1.35 with grounded sources), Nlatcha the falling edge by 0.85 and Nbufa_n by 0.52, and each inverter device of the second and third ring stages moves one edge by 0.65 to 1.20 ps. The ring bench met every row at tt (f_max 6.53 GHz, lock margin 49.2 mV, no start-up failure), but at ss_hot seed 5 latched in the common-mode state (r0 at 21 mV and r4 at 29 mV from 7 ns to the end of the 31 ns run), so ring_startup missed. The same seed starts 5.5 ns after the enable with grounded sources. A tap that flips drains its internal node into the ring node that is falling, and its gate capacitance now couples the complementary nodes, so it damps the differential mode while it grows from the start-up lift. At ff_cold the ring bench stopped at its first time point (band 4, VC = 0.4125 V, trouble with node xtaps.xshift3.xa). The change was reverted. It would need a stronger start-up lift, and the ring bench, the ringstart bench and the loop decks run again.

**Stronger ring keepers (spacing attempt, reverted).** With the differential taps above, the keepers went from 40 to 80 fins, to share each edge between the inverter and a device driven by the other half. The ring slowed so much that tt locked at 4 GHz in band 7, the fastest, at VC = 0.363 V, which leaves the slower corners no band. The sigma was 2.76 / 2.85 ps and the worst seed 7.86 ps at tt (spacing bench, on f9c56e0 with both changes), worse than the taps alone.

**Feed-forward ring (spacing attempt, reverted).** Each ring node was also driven by a 64-fin inverter from the node two stages back (rK from r(K+2)), so that every edge is set by two devices. With the differential taps the ring ran 1.8 times faster (band 6 at 0.375 V: 7.04 GHz against 3.83), tt locked in band 3 at 0.3785 V, and the sigma rose to 4.51 / 3.50 ps with a worst seed of 9.28 ps (spacing bench at tt, on f9c56e0 with both changes). The main and feed-forward inverters of a node drive against each other over the 45 degrees between their inputs, so each edge is set by a ratio of two currents, which a threshold offset moves further.

**AC-coupled taps (spacing attempt, reverted).** Each ring node drove its own tap through 4 fF into a self-biased 2-fin lvt inverter with 500 kohm of feedback, followed by the output inverter. The spacing bench stopped on its nominal frequency check (3.9585 GHz, 1.04% off the target), because the coupled inputs settle for several ns and the search times its first band 2 ns after power-up. Run with the first band settled for 6 ns (the bench's own functions, same seeds, at tt), the nominal error was -0.15 / 0.06 ps, the sigma 2.50 / 3.23 ps and the worst seed 6.55 ps. By group, the ring gave 1.49 / 1.57 ps, the taps 1.70 / 2.24 and the switches and buffers 0.60 / 0.39. The ring's share fell, but the taps' rose, because the feedback holds the inverter's input at the mean of its output rather than at its threshold. A threshold offset is then followed only through a duty change of offset/VDD, and 10 mV is 1.4% of the period, about 1.8 ps on each edge. Stronger latch pull-ups in the original shifter (40 nm channels cut to 20 nm) were also tried, with the tap loads below: sigma 3.13 / 3.15 ps and worst seed 8.86 ps at tt against 3.04 / 3.27 and 8.42, also reverted.

**Where the spacing row stands.** In every variant above the ring alone gives 1.5 to 2.5 ps sigma at tt. The worst of 20 seeds sits near 2.2 sigma, so the whole path may have 1.8 ps, and the ring's share leaves almost nothing for the taps and the output path. Its sensitivity follows from its overdrive at the lock voltage, and the lock voltage cannot move up. The band search keeps it within half a band step of the preset level, and ss_hot has no room above it: range_high's worst seed there is 4.32 GHz against 4.0, and the lock margin is 24.9 mV (CI run of 8167ac9). Meeting the row needs a correction loop on the 0 to 90 degree spacing. Its detector must hold its own error under about 0.5 ps, which a detector that averages a duty cycle to a voltage cannot do, because 10 mV of offset there is 3.6 ps at 4 GHz.

**Clock loads on the taps.** The 0 and 90 degree taps drove a clock switch's tap pin besides their phase gate, and the others the prescaler's clock pin or its dummy (31 gate fins against 4). PH0 and PH2 therefore came 1.6 to 2.0 ps late on rising edges and 3.9 to 4.4 ps on falling edges against the other phases, and the largest PH error was 4.35 ps (spacing bench at tt, f9c56e0). The 0 to 90 degree spacing did not see it, because both of its taps carried the same load. Every tap now carries one clock-switch pin and one prescaler pin, each real or a dummy. The 0 and 90 degree taps get a tapload, and the six others a new dummy of the switch's tap pin (switchload), whose gates are merged by kind. With the switch's full 31 fins the dummy was about 20% too heavy (PH errors +0.5 to +1.2 ps), because most of the switch's tap gates sit in stacks, so the slvt devices keep 18 of their 24 fins. The largest PH error is now 0.40 ps at tt, 0.36 at ss_hot and 0.54 at ff_cold, and the worst 0 to 90 degree seed is unchanged (8.42, 7.99 and 8.92 ps), in the spacing bench on 0dbc3d4. The tapload stays 3.6 to 3.8% lighter than the prescaler's pin by charge (0.164 against 0.171 fF at tt, divider block bench, and copies of its deck at ss_hot and ff_cold), which is 0.005 to 0.007 fF against the 1 fF wire on every tap. PH4, the prescaler's own tap, lies inside the spread of the dummy-loaded pins (-0.08 ps rising and 0.14 ps falling at tt), so the difference is left as it is. With the new loads the loop bench at tt finds the same lock voltage (0.3786 V), a worst-seed static phase error of -2.46 ps, 2.54 mW and a model_phase_step of 11.7%, and the refstop bench at tt a rail margin of 274.2 mV, all on 0dbc3d4. The loop bench at ss_hot and ff_cold, the refstop bench at those corners and the model bench were not run on it.

## Output duty

**Level shifters far from 50%.** CLK0, CLK90 and the tap t0 were high for 62.6% of the period at tt, 68.6% at ss_hot and 58.5% at ff_cold, and PH0 for 63.8, 70.3 and 59.5% (spacing bench, CI run of 9d43f62). The shifter's input device pulls its side down from a 0.28 to 0.45 V ring swing against a latch pull-up at VDD, so the side that falls is fast and the side that rises waits for the other latch device to flip, about a stage later. The output inverter on one side then stays high for most of the period. runt_free did not see it, because the clockswitch bench drove its switches from sine stand-ins at 50%. The attempts below were made on 10ac944 with each change, and run at 4.0 GHz by the spacing bench with its 20 seeds.

**Output keepers on the old shifter (attempt, reverted).** A cross-coupled pair of inverters between the two outputs (8 fins each way) makes outa and outb cross mid-swing together, and stronger drivers (6 fins up, 5 down) share the crossing. The nominal duty came to 49.8 to 50.0% for t0, 48.9 to 49.7% for CLK0 and CLK90 and 50.4 to 51.0% for PH over the three corners, but mismatch grew: at tt the spacing sigma rose to 3.85 / 4.01 ps with a worst seed of 9.88 ps, and the worst seeds' duty was 46.52% for CLK0, 45.98% for CLK90 and 54.72% for PH, both outside 50 ± 4%. Moving each device by 10 mV in turn gave an RSS of 1.19% on t0's duty (0.88% for the shifter before), because the keepers now decide the crossing while the weak latch still sets when the slow side starts. With the offsets on one group at a time at tt, the taps alone gave 3.3 / 3.7 ps sigma and a worst PH duty of 55.4%, and the ring alone 1.8 / 3.0 ps and 53.2%.

**Gated pull-ups (attempt, kept with changes below).** Each latch pull-up now runs through a 4-fin rvt PMOS gated by its own side's ring node, which is nearly off while that node is high, so the input pair flips the latch easily and the latch devices could go from 40 nm to 20 nm channels. Without keepers the tap stayed high for 54.7 to 59.7% of the period at the three corners. With 4-fin keepers it was 52.2, 52.8 and 51.7% at tt, ss_hot and ff_cold. With 6-fin keepers and drivers of 6 fins up and 5 down, CLK0 and CLK90 were at 49.3 to 50.0%, but PH at 50.8 to 51.5%, and the worst seed's PH duty was 54.35% at tt and 54.73% at ss_hot. The duty's RSS sensitivity to 10 mV on each device fell to 0.80%: the input devices give 0.47% each, the latch 0.12 to 0.27%, the rest at most 0.3%. The gates on the ring nodes slow the ring by 0.24% (250.7 to 251.3 ps at tt). The shifter follows the ring at full swing from 0.66 GHz (ss_hot, band 0, VC = 0.28 V) to 12.3 GHz (ff_cold, band 7, VC = 0.55 V) with a duty of 49.8 to 51.7% (runs outside the benches).

**PH still long (fix).** The phase gate's output inverter had a 2-fin pull-down against a 3-fin pull-up, behind a NAND whose stacked pull-down is slow, so PH ran 0.8 to 1.5% long. Its pull-down went to 3 fins and the shifter's driver pull-downs to 4 fins (against 6 up). On cca8e60, spacing bench:

| figure (spacing bench) | tt | ss_hot | ff_cold |
|---|---|---|---|
| duty of CLK0 / CLK90 / worst PH, nominal (%) | 49.92 / 50.05 / 50.27 | 49.62 / 49.73 / 49.67 | 49.92 / 50.17 / 50.43 |
| duty of CLK0 / CLK90 / PH, worst seed (%) | 47.38 / 46.92 / 53.31 | 47.76 / 47.05 / 46.37 | 47.02 / 46.64 / 53.58 |
| spacing sigma, rising / falling (ps) | 2.87 / 3.24 | 2.87 / 3.31 | 3.11 / 3.20 |
| spacing error, worst seed (ps) | 6.88 | 7.08 | 6.73 |
| largest PH error, nominal (ps) | 0.34 | 0.36 | 0.51 |

The tt column is from the run at cca8e60 in this session, the other two from runs of the same netlists before it was committed. The spacing error's worst seed moved from 7.15, 6.12 and 8.54 ps (CI run of 9d43f62) and stays open.

**Seeds timed before they settled.** The seeds start from the nominal ring's settled state with their offsets applied at once, and the spacing bench took their edges from a quarter period on. An edge that reaches CLK0 left the ring well before, so the first measured cycle still carried part of the nominal timing: its interval differed from the next by up to 3 ps. The interval and duty figures now fail when their cycles differ by more than 0.3 ps or 0.2%, and the seeds are timed from one period after their start. The spacing figures of earlier runs include that first cycle.

## Reference-stop bench

**Watchdog's reference side unknown.** In the first d_cosim run LOR came two feedback cycles after the freeze although the reference had only just stopped. RST_N was low from time 0, so Icarus never saw a falling edge on it, and the reference count and its Gray code stayed unknown. An unknown comparison takes the branch of a missing edge, so every cycle counted as missing. The bench's RST_N now starts high and pulses low for 0.2 ns, and the bench fails on any unknown logic output after 1.5 ns.

**Whole deck fast against the ring runs.** The lowest lock voltage was first found from ring runs that settle 0.5 ns, which read the ring 0.33% slow (band 6 at 0.3782 V, tt: 3.992 GHz against 4.005 GHz after 2.5 ns and 4.006 GHz after 6 ns). Started there, the loop ran fast, and the feedback edge led the reference by 29 ps at tt and 56 ps at ss_hot by the third cycle. The secant steps of the lock search now settle 2.5 ns, as the loop bench's lock fit does, and the third cycle's error is 3 ps at tt and 8 ps at ss_hot.

**CPU time over the budget.** The first run at tt cost 5.5 CPU minutes against the 4 allowed, with a 5 ps step and the left-out cells' pins as 80 separate devices. Each pin's gates of one kind are now one device (30 devices in all), the step is 7 ps (23% fewer device loads than 5 ps over 20 ns at tt), and the run ends when LOR is set. Three other changes were tried on 20 to 24 ns of the run and dropped:
- reltol 2e-3 saved 6% of the loads at ss_hot, but the run stopped at ff_cold on the first reference edge.
- trtol restored to 7 from the 1 that ngspice forces once XSPICE devices are present (set xtrtol=7) saved 6% of the loads at ss_hot, and the run stopped at ff_cold the same way.
- Gear integration took 7% more loads.

The CPU seconds of one run moved by up to 1.8 times with the load of the shared machine, so the runs were compared by their loads.

**Run stopping on the first reference edge at ff_cold.** With the 7 ps step, ngspice stopped at ff_cold at 3.14 ns with a time step of 8.75e-24 s, where the first reference edge, the feedback edge and DN switch within a few ps. It warned of a singular matrix at an internal node (drain or thermal) of one of the gate-load devices on refo, whose drain, source and bulk share a rail. Copying those devices one for one in place of the merged ones moved the warning to another of them. A 10 Gohm shunt on every node (rshunt, as the receiver deck uses) cleared it, but draws about 80 pA from the filter and would bias the drift in hold, and 1 Tohm cleared one case of two. The bench repeats a run that stops this way at a 5 ps step, which passed at ff_cold, so that corner costs about a fifth more.

**LOR after the end of the run.** Once the lock voltage was right, the run at tt ended 0.1 ns before LOR, because VC sits a few mV low for tens of ns after the freeze and the ring runs slower. The run now ends when LOR is set, with 10% allowed for a slower ring.

## Crossings

These come from running each block's shortest bench at the four crossings of the corner ranges (slow and cold, fast and hot at low supply, and both passive spreads against the transistors), whose figures are in the crossing runs' table.

**Clamps inside the window at the temperature crossings.** At ss, -40 C, 0.665 V the lower clamp sourced 2.2 uA at VC = 0.30 V, and at ff, 105 C, 0.665 V the upper clamp sank 2.6 uA at VC = 0.45 V, so the preset bench's leakage missed its row by three decades at both crossings, and the model bench refuses a clamp that conducts inside the window. Both clamps took their levels from vbn, a threshold-like voltage: the lower one tripped from 0.26 to 0.32 V and the upper one from 0.40 to 0.56 V over temperature and process. Fix: a 700 kohm divider from VDD (0.39 and 0.76 of it, off with vbn in power-down) feeds matched comparator pairs, so both levels move with the supply alone. With 10 nA forced the lower clamp now settles at 0.259 to 0.287 V and the upper one at 0.465 to 0.541 V over the three corners and four crossings. The upper comparator trips 3 to 30 mV under its reference because its output has to pull down to the inverter's threshold, which the 0.76 ratio allows for. The cases stay as the rows preset_leakage_slow_cold and preset_leakage_fast_hot.

**Preset bench stopping on the clamp's edge.** With the new clamps the preset bench stopped at ss, -40 C with a time step too small at vbn, at 30 ns, where the lower clamp switches off as C1 charges through its level. The waveforms show a clean switch and no ringing, so the cause is numerical. The transient's step limit is now 0.2 ns in place of 1 ns, which costs about a second.

**Pump bench not converging in hold at the slow-cold crossing.** The hold-leakage operating points of the pump bench did not converge at ss, -40 C (gmin and source stepping both failed), so the bench gave no figure there. The bench's gate load standing in for the other vbn users had drain, source and bulk all on vss, and ngspice reported its internal nodes singular at every corner. Its drain now goes to vdd, as a tail's drain sits on its own circuit, and the runs converge with the same figures at the three corners. The case stays as the row pump_hold_leakage_slow_cold.

**IBIAS switch at the slow-cold crossing (fixed later, in Crossings of the pump and the model).** At ss, -40 C, 0.665 V the lvt switch that passes IBIAS into the vbn diode has its gate at VDD and its source at vbn (0.353 V), and it passes the 10 uA only with the pin at 1.82 V, which a PMOS source in the SoC cannot give. The benches feed IBIAS from an ideal source, so their figures there hide it. The pump bench now prints the pin's headroom below VDD. An slvt switch of 8 fins passes the current with 17 mV at that crossing, but with it the pump bench's hold operating points stopped converging at -40 C at every process, ff_cold included, and a PMOS mirror in place of the ideal IBIAS moved the trouble to the mirror's node. The switch stays lvt, and the case is on the pending list.

**Pump gm/I at the fast passive crossing (open).** At ff, -40 C, 0.735 V with rscale 1.2 and cscale 1.1 the pump bench gives a largest gm/I of 10.29 per volt against at most 8.5 (code 6 at VC = 0.30 V). The unit current follows VDD/rscale, so with the largest resistors at ff the sources and sinks carry 0.67 of ff_cold's current and sit nearer weak inversion, where ff_cold already gave 8.03. Longer devices would move them toward strong inversion, but they would take headroom that the up sources need at ss_hot at the top of the window. No attempt is recorded yet.

**Loop phase margin at the slow passive crossing (fixed later, in Loop gain at the slow corner).** At ss, 105 C, 0.665 V with rscale 0.8 and cscale 0.9 the model bench gives a smallest phase margin of 49.89 degrees against at least 50, and a smallest bandwidth of 3.36 MHz (the open bandwidth_low case at ss_hot gives 3.21). Icp·R ignores rscale, so the crossover sits as low as at ss_hot, while the filter zero 1/(R·C1) is 1.8 times higher (rscale·cscale is 0.72 here and 1.32 at ss_hot). A pump current that rises with VC, the fix proposed for the bandwidth at ss_hot, would raise the crossover and this margin together. No attempt is recorded yet.

**Model bench past its time-out at the fast-hot crossing.** At ff, 105 C, 0.665 V the model bench printed bandwidths of 6.63 to 8.19 MHz, a phase margin of 60.2 degrees and a hold margin of 207 mV, and its cold starts locked in 1.41 and 1.43 us at N = 10 and 16. The logic cases that followed then ran in Icarus for more than 15 CPU minutes, and signoff stopped the bench at its 20 minutes. At the other crossings the whole bench took 5 to 10 CPU minutes. Cause: the model's ring segments swapping for ever at a breakpoint (Loop model). After that fix the bench met every row there in 3.9 CPU minutes (run at commit 90c31d7).

## Clock switch on transistors

These came with the clockswitch bench: both clock switches, both output buffers and the eight phase gates on transistors, the logic in Icarus through d_cosim.

**RST_N during run cut CLK90.** With the taps running, RST_N clears both tap sides at once, and the forced clear pulled entap low within about 50 ps. When it landed early in a high phase, the output fell straight away: at tt the clear reached CLK90's switch just as CLK90 rose, and CLK90 fell 53 ps later, a phase of 21.3% of the 250 ps tap period (22.9% at ss_hot, 20.4% at ff_cold). Every other change in the same runs gave at least 48%, because the phase gates latch their enable. The clear has to stay asynchronous to release a side whose clock has stopped, and the logic bench needs every output known in reset with no clock, so the logic cannot wait for the deselect first. Fix, in the switch: the clear still resets both flops of a side at once, but the static clear of entap (and enref) now goes through a second stacked device, driven by the clear through an RC delay and two inverters (about 1 ns on the tap side and 2.8 ns on the reference side at tt). A running side drops its enable through the cleared flops in its next low phase, as a deselect does, and only a stopped side waits for the delayed clear. The release is not delayed. A first version drove the stacked device from the RC node itself: entap then fell slowly against its hold device, the outputs bench's 2 ns clear of a stopped tap no longer released it, and a PH phase came out at 31%. The inverters give the late clear a fast edge. The outputs bench now takes the cleared state 1.8 ns into its clear, and the clockswitch bench gives the outputs' own duty cycle at RST_N too (figures in the datasheet).

**Lock count window fixed at 32 cycles.** The lock detector ended a count window when its 5-bit phase counter reached LAST_PHASE, but the counter wrapped at 32 on its own, so a shorter window only moved the window's end. The counter now restarts at the end of each window, which is the same behaviour at the default of 32 cycles.

**A tap stopped high held its PH output high after RST_N.** With the real ring behind the clockswitch bench, RST_N removes the regulator enable at once, and VREG falls under 10% of VDD 0.36 ns later at ff_cold. The ring stops before the clock switch has dropped the tap enable (in the tap's next low phase, or by the static clear about 1 ns later), and each level shifter keeps its two outputs complementary, so four taps stop high. A phase gate takes its enable only while its clock is low, so a gate whose clock stopped high kept its latch set: at ff_cold PH5 rose 0.08 ns after RST_N and stayed high to the end of the run, 6.8 ns later (clockswitch bench on uncommitted work between 6bc9e0e and 0621d28, with the phase gate of cca8e60). The stand-in taps had hidden it, because they ran on for 1 ns after the enable fell. Fix, in the phase gate: a node charged through a weak long-channel device while the clock is high, and emptied in every low phase, clears the latch when the clock has stayed high for about 1.5 ns. A running high phase moves that node by about 20 mV. The three corners then gave 49.48, 49.13 and 49.14% (commit 0621d28). Two earlier versions took a delayed copy of the enable and were dropped:

- A 15 kohm and 100 fF delay hung on the enable itself. The clock switch holds its enable dynamically, and the eight resistive loads drooped it: at ff_cold CLK0 came back 2.4 ns late after hold and run, with a first pulse of 36 ps (14% of the period).
- The delay behind an inverter on the enable. The eight inverters' gates slowed the enable, and PH4's first pulse after off to tap was 94.7 ps at ss_hot, 38.0% of the period, under the 40% of runt_free.

**Time steps on the logic's delays.** ngspice stopped with "Timestep too small" (a step of 6.25e-24 s) at 54.066 ns into the clockswitch bench's reference run at tt and ss_hot. Ten full steps of 5 ps from an fb edge ended one rounding unit short of the logic's output 50 ps later. The bench now steps at most 4.9 ps, so that no delay of the logic or the bridges (1, 10, 20 and 50 ps, 1 ns) is a whole number of steps, and it reruns once at 1% less a run that still stops on a time step too small. The runs at commit 0621d28 needed no rerun.

## Doubled wire loads

These come from `make wireload`, which runs every bench with the estimated wire loads doubled (wscale = 2).

**Detector lock pulses under VDD/2 with the wire loads doubled (open).** At tt and ss_hot the up and dn pulses at aligned clocks no longer reach mid-swing: at tt they peak at 0.325 and 0.307 V against 0.35 V. The pfd bench's pulse-width measures then find no crossing and the bench gives no figure, and the model and loop benches stop in their detector run, which times the overlap at mid-swing. At ff_cold the pfd bench gives an overlap of 9.2 ps and a gain of 2.74 and the model bench meets every row, but the loop bench stops in its ten-cycle run, where no up or dn pulse reaches VDD/2 at a reference edge. The pump's steering switches that set its timing are driven from upb and dnb, one stage later and full swing, so the runts stop the measurements first. The whole transistor loop at tt with doubled loads, which needs no detector figure, found its lock voltage (0.3804 V, 1.3 ppm off the target); its first phase-step run was stopped at 214 of 264 ns by the bench's 40-minute limit, and the run of `make wireload` at commit d283a6d finished: the loop locks after the 50 ps step, with a static phase error of 0.43 ps and 2.60 mW over the last 20 cycles (20.8 CPU minutes). So the detector's runts stop the measurements, not the loop. Stronger up and dn drivers (3 fins today, into 12 switch fins and the wire) or timing the overlap on upb and dnb would restore the measurements. In the doubled runs of `make wireload` on the current design (commits b099555 and 07d0d4b) the model bench stops at ff_cold as well, because its detector run has included the aligned cycles since the model took the detector's charge against skew, and the loop bench stops in its detector run at every corner. Stronger drivers were tried and reverted (below).

**Pump hold at -40 C on tt devices with doubled loads (not a row's case).** `signoff sim` runs a row's own conditions at every corner it is asked for, so the pump bench at tt also runs pump_hold_leakage_slow_cold's -40 C case. With wscale = 2 that case's hold operating point does not converge at tt ("Transient op failed, timestep too small"); at ss_hot, the row's corner, and at ff_cold it converges (-0.044 and -0.089 nA). The row holds only at ss_hot, so nothing was changed; the wire-load table names the failed run.

**Spur bench settling check with doubled loads (open).** In the doubled runs of `make wireload` on the current design the spur bench stopped at tt (seed 17) and ff_cold (seed 3) on its own check that the 250 MHz component of VC has settled: between cycles 1 and 2 and cycles 2 and 3 it still moved by 0.015 and 0.024 uV, more than the 20% of its 0.066 and 0.084 uV that the check allows. At ss_hot the bench gives -104.8 dBc. The check is kept, because a spur read from a ripple that is still moving is not a figure. Not fixed: a longer settled run for those seeds was not tried. The row is a stretch row.

**Stronger up and dn drivers and a faster reset for the lock pulses with doubled loads (reverted).** The up and dn drivers rose from 3 to 5 fins, and with them the reset's pull-ups Nuyp and Ndyp from 4 to 6 fins (commit 613d533). Larger drivers alone lengthened the overlap timed at mid-swing beyond the row at ss_hot, because up and dn then reach VDD/2 sooner and leave it later, and because yu and yd carry the extra gate load in the reset loop. The switch gates themselves show how much of that was the measure. Before any change, upb and dnb were both below VDD/2 for 23.0 ps at ss_hot with wscale = 1 (16.7 at tt, 12.4 at ff_cold), while the row read 16.4 ps on the runts, and the 5-fin drivers alone added only 0.4 ps to the gates' overlap. The 6-fin pull-ups shorten the reset, so the gates' overlap fell to 20.4 ps at ss_hot (15.0 at tt, 11.2 at ff_cold). Wider reset stacks (Nurn1, Nurn2 and their mirror at 6 fins) shortened it further, but at 20 ps of error the later pulse, the narrowest the bench times, then stayed under VDD/2 at ss_hot with doubled loads. The pfd bench runs of each variant, on d801ee2 with the change applied:

| variant | overlap at mid-swing, wscale 1, tt / ss_hot / ff_cold (ps) | upb and dnb both low, wscale 1, ss_hot (ps) | wscale 2 |
|---|---|---|---|
| 3-fin drivers, 4-fin pull-ups (before) | 13.2 / 16.4 / 11.1 | 23.0 | no figure at tt and ss_hot |
| 4-fin drivers | 15.3 / 20.0 / 12.2 | 23.2 | no figure at ss_hot (-20 ps) |
| 5-fin drivers | 16.3 / 21.7 / 12.8 | 23.4 | every figure |
| 5-fin drivers, 6-fin pull-ups (kept) | 14.2 / 18.6 / 11.3 | 20.4 | every figure |
| the same with 6-fin reset stacks | 13.2 / 17.2 / 10.5 | 19.0 | no figure at ss_hot (-20 ps) |

With the kept sizes and doubled loads, up and dn peak at 0.57 V at tt, 0.50 V at ss_hot and 0.65 V at ff_cold in lock (0.42, 0.36 and 0.50 V before), and the model bench meets every row at tt. At ss_hot it meets every row but lock_time_slow_cold, whose cold start at N = 16 never sets LOCK, as in the CI run of d801ee2 with wscale = 1. The thinnest pulse left is the later one at 20 ps of error, 5.2 ps wide at mid-swing at ss_hot with doubled loads. With wscale = 1, up now crosses VDD/2 3.1 to 3.9 ps ahead of upb's fall (0.4 ps ahead to 0.2 ps behind before), so the pump's Nupbuf opens a little before Nupvc closes. The benches with the pump in place show no cost at tt: the spur bench gives -105.1 dBc against -105.0 in the CI run of d801ee2, and the model bench's detector offset is -1.93 ps against -2.34. The loop bench was not run on this change, so its ten-cycle run at ff_cold with doubled loads is not yet shown to pass. The gates' overlap at ss_hot, 20.4 ps with wscale = 1 and 21.9 ps with wscale = 2, is still above the 20 ps that the row asks of up and dn.

The loop bench at ss_hot and ff_cold was then run on the change (with the sequencer's trial close, commit 09bba67). At ff_cold the frequency-step agreement fell from 16.9% to 50.1% against at most 20: before the step the settling run sat at +0.6 ps where it had sat at -2.0 ps, and after the step its error peaked 11.4 ps above that level against the model's 14.7, where the two had peaked within 1 ps of each other before. The model's detector charge gain fell only from 110.8 to 107.8 uA, so the model no longer follows the detector near alignment, and the cause was not traced. The ss_hot run stopped on a garbled receiver wave file (below). The detector was put back to 3-fin drivers and 4-fin pull-ups, so the pfd, model and loop benches again give no figure with doubled loads at tt and ss_hot, and the case above stays open. Note that the pump's switch gates overlap for 23.0 ps at ss_hot in the design as it stands, longer than the 20 ps that the pfd_overlap row reads on up and dn (16.4 ps). The row is met as defined, and the spur, static phase error and model rows all include the gates' real timing.

**Receiver delay run shared between threads.** The loop bench's phase-step and frequency-step runs start in two threads, and each first ran the receiver deck in the same folder, so one thread could read the wave file while the other was writing it. The loop bench at ss_hot stopped on it once ("receiver/wave.txt line 1720: 3 fields, header has 4"). The receiver delay is now run once a corner, under a lock, and the later calls reuse it.

**Start-up kick in decks that start in lock.** The loop, refstop and divider-delay decks start from zero (uic) with the ring given a running state, and their kick node started at 0 V, so the kick pulled r4 and r5 for the first 10 ns of a ring that was already running. In the CI run of de5e7cf the refstop bench's three locked edges drifted from -2.4 to -34.9 ps at ss_hot (-2.9 to -5.2 ps before the kick), although the row was unchanged. These decks now start the kick node at the lock level, as the spacing bench does, and the refstop bench at ss_hot gives -2.7 to -5.3 ps again (184.8 mV, refstop bench on the deck of commit 5d37c93). The whole transistor loop of `make wireload` (benches/wholeloop.toml) had not listed the switch load cell since the tap loads were matched, so its runs stopped at the netlist; the cell is now listed.

## Logic flow

These came with the flow bench: the logic through OpenROAD-flow-scripts for asap7 to a routed design, timed at the slow and fast corners together.

**Crossing bound eaten by the output delay.** The first constraints bounded every path from the fb clock to the reference clock at 500 ps, and that bound also covers fb-side state that reaches an output port (HOLD, LOCK, LOR, the forced clears of the reference sides and the status word). OpenSTA takes a port's output delay off a max delay, so with the 1,200 ps output budget against the reference the path from LOR to REG_RDATA[7] had a required time of -700 ps and the synthesised netlist showed -959 ps of setup slack at the slow corner. Fix: the bound from fb to the output ports is written as the crossing bound plus the port budget, which leaves the crossing bound for the path inside the logic. This path sets the routed design's worst setup slack (137 ps at the slow corner in the flow bench's run at commit df609a3).

**Per-corner reports refused by this OpenSTA.** The first report script stopped the final report with STA-0564: report_units takes no redirection, and report_worst_slack has no -corner (this OpenSTA calls corners scenes). Fix: the script sends its whole output to one file with sta::redirect_file_append_begin and takes each corner's worst slacks from report_checks -scenes CORNER -format slack_only.

**Flow over its CPU aim (not fixed).** A whole run takes 6.3 CPU minutes on one thread (376 s in the flow bench's run at commit df609a3), against 5 minutes aimed at for CI. The detailed router's step takes 4.0 of them: 36 s for pin access, then 78, 83 and 29 s for its first three passes, on 1,700 nets in a 26 by 26 um core. Global routing, with its own pin access and timing repair, takes 0.7 minutes more. None of these changes made the router faster: a core utilization of 30% instead of 40% (4.3 CPU minutes in the router), and, each stopped after the router's first pass, 55% (84 s for that pass), M5 as the top routing layer instead of M7 (87 s) and one tie cell shared by the flops' unused set pins instead of one each (116 s on a loaded machine). The configuration keeps 40% and the platform's layers.

## Jitter estimate

**Edge noise snapshots with both edge paths in one deck.** The first deck for the timing noise of the receiver, detector and divider stages held only the nets that one transient had written and left the other path's nets to the operating point. The counter, prescaler and taps then had floating dynamic nodes, and gmin and source stepping both failed at tt. Fix: one deck for the receiver and detector and one for the taps and dividers, each holding every net of its own blocks. The divider delay bench now also writes every ring node, so all four level shifters have their inputs.

**Edge path walked back onto the detector's reset.** Walking back from upb's falling edge, the first version took the last crossing of each earlier stage up to 10 ps after the stage it drives. At tt that was the reset edge of yu and pu, about 10 ps after upb fell, so upb seemed to switch before the stages that drive it. Fix: each stage takes its last crossing before the next stage's crossing, and looks at most 3 ps after it only when there is none before.

**Pump noise weighted by the detector's overlap.** The first estimate weighted the pump's output noise by the overlap of up and dn at mid-supply (8.1 ps at tt), with both sides switched to VC in one .noise run. The switches are driven from upb and dnb, which stay low for 15.6 and 21.2 ps at tt, so the pump's share came out 0.056 ps instead of 0.097 ps. Fix: each side's noise comes from its own .noise run and is weighted by the time its own gate stays below mid-supply in the detector run's aligned cycle. Taken alone, each side also carries the bias noise that the two sides share, so the figure is an upper bound.

## Spur bench

**Balance from the offset runs left charge on the filter.** The first spur runs placed the feedback at the balance offset of the offset runs (three cycles from the operating point, each counted), 0.21 ps at tt. With the filter in place of the held VC, the pump then put about 10 aC a cycle on VC once the cycles had settled, because the first cycle after the operating point differs from a settled one and the offset runs count it. Charge left on the filter adds 19 uV of 250 MHz ripple per fC, so those 10 aC gave about 0.2 uV against 0.1 uV at balance. Fix: the spur bench finds the balance from the settled cycles of its own runs (0.15 ps at tt) and moves the ripple to zero charge along the slope measured on the mismatch-free devices. The loop bench's offset runs were not changed. Its figure is each seed's offset less the nominal one, and how much of the first cycle's share cancels in that difference was not measured.

**Time step too small at IBIAS with a long step.** With the reference and feedback as smooth tanh edges, a 20 ps maximum step stopped ngspice at the first rising edge with a time step too small at ibias, and a 50 ps step stopped it at the first falling edge. A 5 ps step ran, at about 850 time points a cycle. Fix: a PWL marker source with a corner every 1.5 ps from 5 ps before the clock edges to 55 ps after them, and one 10 ps ahead of each falling edge. The pulses are taken in steps under 0.8 ps (the bench fails a run with a step over 1 ps there), the 50 ps step is used between them, and a cycle takes about 360 points. No run has stopped on a corner of the marker, as the early ring runs did at PWL breakpoints (Simulation).

**Ripple settling from the first cycle.** Started from the operating point with VC free, the first cycle, which clears the detector's power-up state, put about 8 aC more on the filter than the later cycles at tt. The ripple's 250 MHz component at balance then settled with the filter's 5.8 ns time constant (R with C1 and C2 in series), 0.17, 0.13 and 0.10 uV over the first three cycles. Fix: VC is held at the lock voltage through the first pulse and let go 0.3 ns after it. The component over the first two cycles after that lies within 6% of its value after five cycles.

**Single cycles too noisy to judge the ripple.** The first check compared the 250 MHz component of the two analysed cycles, each alone, just after VC was let go. For seed 3 at tt they differed by 0.05 to 0.07 uV against 0.12 uV, because the charge of one pulse moved by up to 3 aC from one cycle to the next, and each aC moves a cycle's component by about 0.02 uV. Part of it was numerical: at the default reltol of 1e-3 the charge at a fixed shift wandered by up to 0.4 aC from cycle to cycle at tt, against 0.1 aC at 1e-4 and 0.2 aC at 3e-4. The rest was the first pulse after VC is let go, about 1 aC off the later ones for seed 3. Fix: reltol 3e-4 (25% more CPU time than 1e-3 and 20% less than 1e-4), one settling cycle after the release, and a check that compares the component over cycles 1 and 2 with that over cycles 2 and 3. In the runs of 153c763 those agree within 0.015 uV at every corner.

**No operating point for seed 1 at ff_cold.** With reltol at 3e-4 the spur deck of seed 1 at ff_cold had no operating point: ngspice reported a singular matrix at the thermal node of the detector's Nuyp, and gmin and source stepping both failed. Fix: itl1 = 500 in place of the default 100, with which the operating point converges.

**CPU time over the aim (not fixed).** In the runs of 153c763 the bench took 3.2, 2.8 and 3.7 CPU minutes at tt, ss_hot and ff_cold, against an aim of 2. The ring runs take 10 to 18 s of it and about 60 runs of the spur deck (171 devices) the rest: 22 or 23 full runs of four cycles (one for each of the 21 cases and one for the ripple's slope) and 36 to 42 probes of two cycles that step the feedback toward balance. The seeds' balance offsets lie up to 2.8 ps from the nominal one, where the charge's slope against the shift is up to 40% lower than at the nominal balance, so most seeds take two probes. Probes with coarser breakpoints and a search started from each seed's offset-run figure were not tried.

**No operating point for seed 17 at ff_cold with the slvt bias switch.** In the CI run of dcc83d9 the spur deck of seed 17 at ff_cold stopped at its operating point ("trouble with node ibias"), although the same seed had converged with the lvt switch. Started from zero, the 10 uA source drove IBIAS far from the diode's level before the slvt switch conducted. Fix: a .nodeset of IBIAS and vbn at 0.35 V, near the bias diode's level, after which the bench at ff_cold gives -104.5 dBc (commit 489e6d1).

**Seed 6's ripple check at its limit at tt (open).** The check that the ripple's 250 MHz component has settled allows a change of 20% of the component (or 10 nV) from cycles 1 and 2 to cycles 2 and 3. Seed 6 at tt has the smallest ripple of the seeds, 0.099 uV, and moves by 0.0197 uV, 0.199 of it (spur bench at 78c70b9, run co_spur_before_tt). With `.options noopiter`, which skips 500 failed Newton iterations at every spur run's operating point and about 10% of the bench's time, its start moved by 4e-11 V and the change became 0.0219 against 0.100 uV, so the bench stopped (run co_spur_a_tt). noopiter was not kept. The change is numerical noise on a 0.1 uV ripple, so a further analysed cycle, or a floor set from the noise of the charge per cycle, would make the check robust; neither was done.

## Loop gain at the slow corner

**Bandwidth low at ss_hot, first attempt: table entries that only slow silicon loads.** The model bench at ss_hot gave a smallest bandwidth of 3.18 MHz against at least 4 (N = 16, band 7, VC = 0.45 V). Listing each corner's lock points from the model bench's parameter files (runs of commit f9c56e0) showed that the three corners load disjoint entries of the table, because a slower ring needs a higher band for the same N:

| corner | entries (N, band) the search chooses | Icp·Kvco/N over the design point | bandwidth (MHz) |
|---|---|---|---|
| tt | (10, 4), (12, 4), (12, 5), (14, 5), (14, 6), (16, 6) | 0.95 to 1.07 | 6.94 to 7.85 |
| ss_hot | (10, 5), (10, 6), (12, 6), (14, 7), (16, 7) | 0.36 to 0.53 | 3.18 to 4.59 |
| ff_cold | (10, 1), (12, 2), (12, 3), (14, 3), (14, 4), (16, 4) | 1.60 to 2.17 | 9.61 to 13.56 |

So ff_cold's largest bandwidth (N = 12, band 3) does not move when ss_hot's entries rise, and the whole table need not rise. The band is the only process sense the logic has, so the table generator now also reads the model bench's parameter files at tt, ss_hot and ff_cold. An entry that a corner's search chooses is raised until that corner's lowest point on it reaches 0.65 of the design point, the floor of the loop gain budget. A code is never lowered, and a raise that would put any corner's point on that entry above 1.70 is refused. Five entries rose, all inside the codes 6 to 20 where the pump meets its mismatch rows: (10, 5) from 9 to 13, (10, 6) from 8 to 11, (12, 6) from 9 to 13, (14, 7) from 9 to 16 and (16, 7) from 10 to 18. The model bench at the slow-passive crossing (ss, 105 C, 0.665 V, rscale 0.8, cscale 0.9) then gave 4.001 MHz and 53.5 degrees at N = 14, band 6, an entry that tt also loads, at 0.62 of the design point. Its parameter file joined the generator's inputs, which raised (14, 6) from 10 to 11 (tt's gain there goes from 0.98 to 1.09). ff_cold keeps every figure of the model bench, tt keeps all but its largest bandwidth (7.85 to 8.06 MHz, at N = 14, band 6), and ss_hot gives:

| figure (model bench, ss_hot) | before | after |
|---|---|---|
| bandwidth_min_mhz | 3.18 | 5.65 |
| bandwidth_max_mhz | 4.59 | 8.08 |
| phase_margin_min_deg | 60.68 | 62.38 |
| Icp·Kvco/N over the design point | 0.36 to 0.53 | 0.65 to 0.90 |
| lock_time_us (band edge, low) | 2.40 | 2.40 |
| hold_rail_margin_mv | 189.4 | 189.4 |

The slow-passive crossing then gives 4.23 to 7.28 MHz and 54.6 degrees (N = 12, band 5), and the fast-hot (6.60 to 8.17 MHz) and fast-passive (11.09 to 11.77 MHz) crossings keep their figures (model bench through benches/crossings.py, commits 21e4b82 and 630f1ab). The row is met at the three corners, so the pump current that rises with VC was not tried. Kept.

## Crossings of the pump and the model

**IBIAS switch at the slow-cold crossing, second attempt: fixed.** The slvt switch of 8 fins from the first attempt is kept, and the pump bench now allows 500 iterations for an operating point (itl1). With the switch in triode, the first hold operating point after the code runs did not converge from the previous solution at -40 C, and gmin and source stepping failed after it. The same point converges from scratch, and no figure moves with the limit. The pin now sits well below VDD everywhere, and every other pump figure is unchanged to five digits at the three corners (pump bench, commit f1741c9, against the CI run of f9c56e0):

| headroom below VDD (mV) | tt | ss_hot | ff_cold | slow_cold | fast_hot | slow_passives | fast_passives |
|---|---|---|---|---|---|---|---|
| lvt switch, 4 fins | 347 | 277 | 399 | -1156 | 354 | 277 | 399 |
| slvt switch, 8 fins | 366 | 320 | 410 | 295 | 369 | 320 | 410 |

The case stays as the row pump_ibias_headroom_slow_cold, beside pump_ibias_headroom at the three corners (at least 100 mV, room for the SoC's PMOS source).

**Model bench stopping at the slow-cold crossing (fixed, below).** The pump's DC sweep in hold stopped at VC = 0.23 V ("trouble with node ibias") with the lvt switch, and with the slvt switch too at 200 iterations a point. The pump's DC deck now allows 500, and the sweep completes. The bench then measures the loop there (commit a8ab349): a smallest bandwidth of 5.49 MHz (N = 12, band 7, VC = 0.45 V), a largest of 12.5 MHz, a phase margin of 58.0 degrees and a hold margin of 262 mV, all inside their rows. It stops in the logic cases instead. The cold start at N = 16 and the reference-loss case set CAL_FAIL at 0.85 us, because band 7's count at the preset level falls under the sequencer's COUNT_LOW of 25 (a reach of 1.33 up from the preset), although the ring bench puts that crossing's N = 16 lock point at 0.398 V, inside the window. The sequencer's reach was sized from the slow corner's span at 105 C. Not fixed here, because it is the sequencer's and the ring's case, not the pump's. The case is the row lock_time_slow_cold.

**Band search's lower count limit at the slow-cold crossing: fixed.** The model bench at ss, -40 C, 0.665 V ends the cold start at N = 16 in CAL_FAIL: band 7 counts 24 at the preset level, one under the sequencer's lower limit of 25, although the band locks N = 16 at 0.399 V. In the CI run of dcc83d9 the model bench's ring tables give the window's reach above the preset as 1.29 to 1.33 at ff_cold, 1.37 to 1.43 at tt and 1.70 to 1.79 at the slow-cold crossing, because the preset sits higher in the window at the fast corner. A limit of 24 accepts bands that need up to 32/23 = 1.39, more than ff_cold and tt reach, so the limit was not lowered. A second count with VC preset at the top of the window would measure the reach, but it needs a second preset level and another sequencer step. The sequencer instead closes a band whose count lies from 18 to 24 on trial, and sets CAL_FAIL if LOCK has not come 512 reference cycles after the preset was released. 18 is 32 over the largest reach seen (1.79), and the search and the trial end together inside 3 us. Counts under 18 or over 50 still fail at once. The model bench at ss_hot, which also runs this crossing, then locks the cold start at N = 16 on band 7 at 0.399 V in 1.905 us, and its longest lock there is 2.792 us, a target at the low end of band 5 that needs no trial (commit a36f6fd). The logic bench at that commit passes every case, including three new ones at tt: top_band_trial (band 7 counts 23.7 at the preset, locks at 0.445 V), unreachable_trial (counts 20.3, CAL_FAIL exactly 512 cycles after the close) and unreachable_far (counts 13.7, CAL_FAIL at the end of the search).

**Pump gm/I at the fast-passive crossing (open, second attempt below).** The largest gm/I there is 10.29 per volt on the up sources (pmos lvt, 100 nm) and 9.01 on the down sinks (nmos slvt, 240 nm), at 4.75 uA a fin. Longer channels for the sources, their replicas, Nref and Nvbpdio, and for the sinks and their replicas, were tried on copies of the pump bench's deck:

| source / sink length (nm) | gm/I at fast_passives | Icp at ss_hot, code 14, VC = 0.375 V (uA) | worst mismatch at ss_hot (%) |
|---|---|---|---|
| 100 / 240 (the design) | 10.29 | 51.6 | 0.79 |
| 150 / 360 | 8.55 | 47.0 | 3.72 |
| 160 / 380 | 8.27 | 45.3 | 3.85 |
| 170 / 400 | 8.01 | 43.5 | 3.87 |
| 160 / 380, slvt sources | 8.44 | 50.1 | 8.32 |
| 200 / 380, slvt sources | 7.66 | 45.8 | 4.59 |
| 200 / 300, slvt sources | 8.77 | 45.8 | 1.37 |

With lvt sources the gate drive runs out at ss_hot: at 160 nm Nvbpdio needs vbpcp at 27 mV, Nvbpset cannot pull it there, and the bias loop saturates with the sense node 12 mV under its tap, so every source carries less. slvt sources keep the gate in range but still lose 3 to 11% of the current, and the longer sinks, which need about 340 nm for 8.5, take the mismatch at code 6 and VC = 0.30 V, where the sinks have the least room, up to 8.3% at ss_hot. ss_hot is the corner whose bandwidth the code table has only just raised, so no change was kept. A fix needs more room across the sources and sinks at ss_hot (smaller switch and hold drops) or a unit current that does not fall with rscale at the fast corner. The case is the row pump_gm_over_i_fast_passives.

**Pump gm/I at the fast-passive crossing, second attempt: not fixed.** We looked for room and range at ss_hot instead of length alone, on copies of the pump bench's deck at tt, ss_hot, ff_cold and both passive crossings. The slow-passive crossing is ss, 105 C, 0.665 V with rscale 0.8 and cscale 0.9. The changes tried:

- slvt sources, replicas, Nref and Nvbpdio at 160 to 170 nm, and sinks and replicas at 320 to 340 nm.
- The pmos hold device doubled to 128 fins (64 in the replica), which halves its drop to 9 mV at 70 uA at tt and raises the hold leakage at ss_hot from 0.64 to 1.27 nA.
- A new way for the servo to reach vbncp. With 340 nm sinks, vbncp has to reach 0.60 V at ss_hot and VC = 0.30 V, 65 mV under VDD. There the servo's output load is in triode, repmid sits 5 to 10 mV off VC and the mismatch reaches 3%. A second gain stage with Miller compensation held the offset but rang without settling at ff_cold in a code-step run. The version that worked lets the servo's output (0.37 to 0.47 V at every corner) drive a pmos into a 2-fin diode at the sinks' length, whose gate is vbncp.
- The code-select pass devices swapped, an nmos for vbpcp and a pmos for vbncp. In the design each bias is passed by the type with the least gate drive at its level. At ss_hot the parked devices' leakage holds the source gates 1.8 mV above vbpcp (about 0.6% of the current), and with the new bias levels a bit's gates took tens of ns to follow a code step.
- Up switches (Nupvc, Nupbuf and the replica's) of 18 and 24 fins, and Nvbpset of 16 fins, for the slow-passive crossing.

| variant (source / sink length in nm) | gm/I at fast_passives | Icp at ss_hot, VC = 0.375 V, codes 6 / 14 / 20 (uA) | worst mismatch at ss_hot (%) | Icp at slow_passives, code 14, VC = 0.375 V (uA) | vbpcp at slow_passives (mV) | worst mismatch at slow_passives (%) |
|---|---|---|---|---|---|---|
| 100 / 240, the design | 10.29 | 24.1 / 51.6 / 68.8 | 0.79 | 61.8 | 38 | 3.16 |
| 160 / 320, slvt sources, servo loads of 8 fins | 8.44 | 23.6 / 50.1 / 66.6 | 2.18 | not run | not run | not run |
| 170 / 340, slvt sources, 96-fin hold, servo loads of 8 fins | 8.19 | 23.4 / 50.0 / 66.7 | 3.07 | not run | not run | not run |
| as above, two-stage servo | 8.19 | 23.4 / 50.0 / 66.7 | 0.82 | not run | not run | not run |
| 163 / 340, slvt sources, 128-fin hold, diode-set vbncp, swapped select devices (commit befb585) | 8.37 | 24.1 / 51.5 / 68.8 | 0.91 | 56.5 | 26 | 4.55 |
| as befb585, 18-fin up switches | 8.38 | 24.6 / 53.9 / 73.6 | 1.20 | 59.6 | 26 | 6.09 |
| as befb585, 24-fin up switches | 8.39 | 24.8 / 55.2 / 76.0 | 1.72 | 61.2 | 26 | 8.47 |
| as befb585, 16-fin Nvbpset | 8.35 | 25.0 / 53.2 / 70.8 | 1.39 | 58.8 | 7 | 8.66 |
| as befb585 at 160 nm, 16-fin Nvbpset | 8.42 | 25.0 / 53.2 / 70.9 | 1.40 | 59.5 | 7 | 10.0 |

The variant of commit befb585 met every pump row at tt, ss_hot and ff_cold in the pump bench (commit befb585): gm/I 8.37 at the fast-passive crossing, worst mismatch 0.91% at ss_hot, and the ss_hot current within 1.6% of the design at codes 6, 14 and 20 and all three levels of VC. The model bench at ss_hot (commit befb585) then gave bandwidth_low 5.567 MHz against 5.646 in the CI run of d801ee2, but bandwidth_low_slow_passives 3.938 MHz against at least 4 (4.229 in that CI run), at the same lock point (N = 12, band 5), because the pump current there fell from 63.8 to 58.4 uA. Its phase margin at that crossing was 53.2 degrees (54.6).

At the slow-passive crossing the unit current is 1.36 times that of the fast-passive crossing, in slow and hot devices. The bias loop is out of gate drive there already in the design (vbpcp 38 mV, the sense node 18 mV under its tap), and with 163 nm sources vbpcp sits at 26 mV with the sense node 46 mV under its tap. Wider up switches give the sources more drain room but leave Nref short, which has 0.34 V across it and still lacks gate drive. A stronger Nvbpset takes vbpcp to 7 mV and recovers 40% of the loss, but it moves the ss_hot current by 3% through the bias amplifier's offset. At that crossing vbncp also needs 0.64 V, where even the diode-set servo is short of range (4.6 to 10% mismatch, 3.2% in the design). So the fast-passive gm/I and the slow-passive current pull the source density in opposite directions, with the whole of VDD as the sources' gate drive. An slvt source that meets 8.5 per volt at the fast-passive crossing needs more than VDD at the slow-passive one. The circuits are back at the design of d801ee2.

Two findings carry over to a third attempt: the select devices pass each bias with the device type that has the least gate drive at its level, and a diode-set vbncp keeps the servo in range with longer sinks. A fix needs the slow-passive crossing's bandwidth from elsewhere, for example a higher pump code at its lowest-bandwidth lock point, or a wider bound on gm/I at the fast-passive crossing. The case stays the row pump_gm_over_i_fast_passives.

**Spacing bench's nominal run short of a PH0 edge.** With the slvt IBIAS switch the spacing bench at ss_hot stopped after its nominal clk figures ("3 fall edges of the first signal after 6.25e-11 s, 4 needed"). The deck powers up from zero, and the switch moved band 6's frequency at the preset level by 0.1% (3.134 to 3.137 GHz), which put a PH0 edge that the coarse settling run predicted just after SEED_SETTLE just before it in the fine run, and the run then lacked a period. Only clk0's edges are placed clear of SEED_SETTLE by the settling run. A predicted edge less than GUARD / 2 after SEED_SETTLE now gets one more period. The bench then gives 8.42, 8.02 and 8.91 ps at tt, ss_hot and ff_cold, against 8.41, 7.99 and 8.90 ps in the CI run of f9c56e0.
