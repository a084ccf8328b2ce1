# Tetvane

Tetvane is an integer-N clock PLL for a DRAM interface. From a 250 MHz reference it makes the command clock (CLK0) and a quarter-cycle strobe (CLK90) at 2.5 to 4.0 GHz (N = 10, 12, 14 or 16), with eight ring phases 45 degrees apart, on ASAP7 FinFETs at 0.7 V. It is a pre-layout design, delivered as

- ngspice transistor netlists, one block a file (circuits/),
- synthesisable SystemVerilog logic: registers, sequencer with the band search, lock and loss-of-lock detection, the reference watchdog and the clock-switch control (rtl/),
- a Python loop model that runs edge by edge from block figures measured on the transistors (model/),
- a datasheet (doc/datasheet.md) with the modes, the registers and every block figure,
- a start-up and integration guide (doc/integration.md),
- the logic's place-and-route script for the kit's stock OpenROAD flow (flow/, run by benches/flow.py).

```
 REF -> refrx -+----------------> pfd -> pump -> filter -> regulator -> ring -> taps -+-> clkswitch -> outbuf -> CLK0, CLK90
               |                   ^  |    ^hold    ^preset    ^enable     ^band      +-> phase gates -> PH[7:0]
               |                   |  +NEAR|        |          |                      |
               |                   +--- counter <-- div2 <---------------------------+ (180 degree tap)
               |                      /5../8
               +-> logic (registers, sequencer, lock, watchdog, switch control) <- fb
```

The charge pump steers its sources, never switching them off, and a unity-gain buffer holds the off side at VC, so charge sharing cannot kick the filter. Its up and down sources run in strong inversion (gm/I at most 8.5 per volt), so 10 mV of threshold offset moves a current by under 9%. The ring runs from a regulator that follows VC and has a three-bit capacitor bank for eight bands; the logic searches the band at start and takes the pump code for N and band from a table.

## First use

On a fresh machine with ngspice 45 or newer, Icarus Verilog, Yosys, `signoff` and the ASAP7 kit under $PDK_ROOT (`.ci/run` installs the rest, as root):

    make model    # the main job at tt
    make check    # the tests and the whole sign-off run

`make model` builds the Python environment, runs the model bench at tt (it measures every block on transistors, writes the model's parameter file, runs the model with the SystemVerilog logic closed around it, estimates the random jitter, and draws the cold start and the phase noise by source) and writes the parameter file and both plots into build/model, leaving the checkout as it was. `make model-release` then copies them over model/params/tt.json, which the logic bench reads, and doc/model_lock_tt.png and doc/phase_noise_tt.png. It takes about 15 CPU minutes, because `signoff sim` also runs the model bench at tt under the conditions of two crossing rows (-40 °C, and rscale 0.8 with cscale 0.9), each about 5 CPU minutes (4.9, 5.2 and 4.7 in the run at commit 3cecb6a). It exits with status 0 when every row of the model bench is met at tt, as it is today.

`make check` runs the measurement and model tests (pytest), then `signoff run -j N signoff/tetvane.toml` (N is half the cores, at least two), and prints the pending list. It is the test that CI runs: `.ci/run` installs what it needs and calls it.

## Release status

Every figure is from a schematic view (no layout exists on ASAP7 here), from the model, from the RTL or from the routed logic, and names its bench and corner. The limits are the specification's. The figures are from the CI run of commit de3948c (`.ci/run` on a clean clone with an empty HOME: SIGNOFF OPEN, every failed item on the pending list, and the four planted faults caught), unless a row names another run. A row in bold is open and stands in signoff/pending with its best figure and reason.

| row | limit | tt | ss_hot | ff_cold | run | view |
|---|---|---|---|---|---|---|
| range_low (slowest band at VC = 0.30 V) | at most 2.5 GHz | 0.864 | 0.757 | 0.993 | ring bench | schematic |
| range_high (fastest band at VC = 0.45 V) | at least 4.0 GHz | 6.72 | 5.01 | 9.13 | ring bench | schematic |
| band_overlap | at least 10% | 81.8 | 74.0 | 87.1 | ring bench | schematic |
| lock_typical | locked | locked |  |  | loop bench, whole loop on transistors | schematic |
| lock_corners | locked | locked | locked | locked | loop bench: tt whole loop; ss_hot and ff_cold the behavioural settling run and ten reference cycles on transistors | schematic |
| static_phase_error, worst of 20 seeds | at most 15 ps | -2.67 | 2.90 | -3.25 | loop bench, the closed-loop figure moved by the worst seed's detector and pump offset | schematic |
| power, 4.0 GHz, both outputs into 10 fF | at most 20 mW | 2.54 |  |  | loop bench, whole loop | schematic |
| model_phase_step | at most 20% | 2.4 | 2.6 | 2.1 | loop bench: model against the run above at each corner | model and schematic |
| model_frequency_step | at most 20% | 11.6 | 3.5 | 16.8 | loop bench, 0.1% reference frequency step | model and schematic |
| bandwidth_low | at least 4 MHz | 6.94 | 5.65 | 9.61 | model bench, linear loop at every lock point the search can give | model |
| bandwidth_high | at most 16 MHz | 8.05 | 8.08 | 13.55 | model bench | model |
| phase_margin | at least 50° | 62.7 | 62.4 | 60.5 | model bench | model |
| jitter, 10 kHz to 125 MHz at 4.0 GHz (estimate) | at most 4 ps | 2.23 | 2.23 | 1.62 | model bench: ring sensitivity from charge kicks, .noise of each source, shaped by the loop | model and schematic |
| jitter_stretch (stretch row) | at most 3 ps | 2.23 | 2.23 | 1.62 | model bench, same figure | model and schematic |
| lock_time | at most 3 µs | 1.757 | 2.403 | 1.253 | model bench: the SystemVerilog logic in cocotb against the model, worst case | model |
| relock_time | at most 1 µs | 0.48 | 0.48 | 0.48 | model bench, reference back after a hold | model |
| model_cases, failed lock and relock cases (also at the slow-cold and slow-passive crossings, 0 and 0) | 0 | 0 | 0 | 0 | model bench, runs mc_tt, mc_ss and mc_ff_cold at the commit that added the row | model |
| hold_rail_margin | at least 100 mV | 278 | 189 | 290 | model bench, settled hold with the worst pump leakage | model |
| **spacing_error, worst of 20 seeds** (open) | at most 4 ps | 6.88 | 7.08 | 6.73 | spacing bench at cca8e60 | schematic |
| runt_free, shortest output phase, share of the tap period | at least 40% | 49.48 | 49.13 | 49.14 | clockswitch bench at 0621d28, ring and taps on transistors, logic through d_cosim | schematic |
| known_after_reset | 0 | 0 | 0 | 0 | clockswitch bench at 0621d28 | schematic |
| reference_stop | at least 100 mV | 274.2 | 184.8 | 287.9 | refstop bench, watchdog through d_cosim | schematic |
| reference_spur (stretch row) | at most -35 dBc | -105.0 | -104.6 | -104.5 | spur bench, worst of nominal and 20 seeds | schematic |
| logic_bench, failed cases | 0 | 0 |  |  | logic bench, cocotb in Icarus against the model (tt) | RTL |
| logic_reset, unknown outputs after reset | 0 | 0 |  |  | logic bench | RTL |
| flow_setup, worst setup slack, slow and fast | at least 0 ns | +0.142 |  |  | flow bench, routed logic | routed logic |
| flow_hold, worst hold slack, slow and fast | at least 0 ns | +0.020 |  |  | flow bench | routed logic |
| flow_routing, violations | 0 | 0 |  |  | flow bench | routed logic |

**Spacing is out of reach without a correction loop.** The spacing bench runs the ring, taps, both clock switches, both buffers and the eight phase gates at 4.0 GHz with 20 fixed seeds of 10 mV threshold offset on every device of the ring, taps, switches and buffers, at 200 steps a cycle. Without mismatch the 0 to 90 degree error is under 0.4 ps at every corner, but the worst seed gives 6.88, 7.08 and 6.73 ps at tt, ss_hot and ff_cold (spacing bench at cca8e60), against at most 4, with a sigma of 2.9 to 3.3 ps against the architecture's 1.2. Moving each device by 10 mV in turn shows the ring's inverters (about 2.5 ps) and the taps' input devices (about 2 ps) as the cause, because both switch near threshold. Five attempts are recorded in doc/failures.md (the ring's alternating start-up lift, kept; differential tap inputs, stronger keepers, a feed-forward ring and AC-coupled taps, reverted). In every variant the ring alone gives 1.5 to 2.5 ps sigma, and its lock voltage cannot rise, because the worst seed's fastest band reaches only 4.32 GHz at ss_hot. The row needs a correction loop on the 0 to 90 degree spacing with a detector good to about 0.5 ps. The specification names a duty-cycle corrector on the 90 degree output as later work, and no correction loop is part of this release.

**Output duty.** The level shifters of the first release held CLK0, CLK90 and PH high for 58.5 to 70.3% of the period. The shifter's latch pull-ups are now gated by their own ring node and cross-coupled keepers make both outputs cross mid-swing together, so every output is within 0.5% of 50% without mismatch at the three corners, and the worst of 20 seeds is within 46.4 to 53.6%. The spacing bench prints the four intervals between CLK0's and CLK90's edges, from which the corrector's range will be sized, and each output's duty, from settled cycles (datasheet, Output spacing). Three attempts are recorded in doc/failures.md.

The project's own rows hold the budgets that the rows above rest on:

| own row | limit | tt | ss_hot | ff_cold | run |
|---|---|---|---|---|---|
| pump mismatch, code 14, VC = 0.30 / 0.375 / 0.45 V | within 5% | 0.07 / 0.01 / -0.13 | 0.73 / 0.35 / -0.02 | -0.08 / -0.09 / -0.18 | pump bench |
| pump mismatch, code 20 (top of the table), same levels | within 5% | 0.07 / -0.03 / -0.21 | 0.65 / 0.22 / -0.30 | -0.09 / -0.11 / -0.22 | pump bench |
| pump mismatch, code 6 (bottom of the table), same levels | within 5% | 0.08 / 0.04 / -0.04 | 0.79 / 0.49 / 0.32 | -0.06 / -0.07 / -0.13 | pump bench |
| pump gm/I, largest | at most 8.5 /V | 7.11 | 6.88 | 8.03 | pump bench |
| pump leakage in hold | within 5 nA | -0.07 | 0.64 | -0.09 | pump bench |
| IBIAS pin headroom below VDD | at least 100 mV | 366 | 320 | 410 | pump bench |
| detector overlap | at most 20 ps | 13.2 | 16.4 | 11.1 | pfd bench |
| detector gain at ±2 ps, weaker sign | at least 0.5 | 1.65 | 1.52 | 1.68 | pfd bench |
| preset time constant | at most 50 ns | 17.8 | 28.9 | 11.1 | preset bench |
| preset leakage, preset off | within 5 nA | -0.32 | -0.28 | -0.44 | preset bench |
| clamp margin to VDD / to ground, 10 nA forced | at least 100 mV | 188 / 274 | 184 / 262 | 194 / 287 | preset bench |
| regulator input noise, 1 to 125 MHz | at most 4.3 nV/√Hz | 2.75 | 3.57 | 2.13 | regulator bench |
| regulator bandwidth / phase margin | at least 150 MHz / 60° | 456 / 89.2 | 300 / 90.5 | 664 / 87.7 | regulator bench |
| regulator drop-out | at most 215 mV | 126 | 171 | 100 | regulator bench |
| ring range, worst of 20 seeds (low / high) | at most 2.5 / at least 4.0 GHz | 1.04 / 5.70 | 0.87 / 4.32 | 1.26 / 7.61 | ring bench |
| band overlap, worst seed | at least 10% | 79.3 | 71.1 | 84.7 | ring bench |
| regulator offset σ over 20 seeds | at most 18 mV | 15.7 | 15.9 | 15.6 | ring bench |
| lock margin to the window | at least 0 mV | 48.2 | 24.9 | 54.6 | ring bench |
| ring start-up failures (nominal and 20 seeds) | 0 | 0 | 0 | 0 | ring bench |
| PH edge error without mismatch (equal tap loads) | at most 1 ps | 0.34 | 0.36 | 0.51 | spacing bench at cca8e60 |
| duty of CLK0 / CLK90 / worst PH output without mismatch | 48 to 52% | 49.92 / 50.05 / 50.27 | 49.62 / 49.73 / 49.67 | 49.92 / 50.17 / 50.43 | spacing bench at cca8e60 |
| duty of CLK0 / CLK90 / any PH output, worst of 20 seeds | 46 to 54% | 47.38 / 46.92 / 53.31 | 47.76 / 47.05 / 46.37 | 47.02 / 46.64 / 53.58 | spacing bench at cca8e60 |
| ring start-up failures in the start sequence, band 4 (nominal and seeds 5 and 20 at tt and ss_hot, nominal and 20 seeds at ff_cold) | 0 | 0 | 0 | 0 | ringstart bench at bf32414 |
| ring start-up failures in the start sequence at ff, 105 °C, 0.665 V (nominal and 20 seeds) | 0 | | | 0 | ringstart bench at the fast-hot crossing, bf32414 |
| preset leakage at ss, -40 °C (slow-cold crossing) | within 5 nA | | -0.22 | | preset bench at that crossing |
| preset leakage at ff, 105 °C, 0.665 V (fast-hot crossing) | within 5 nA | | | 0.63 | preset bench at that crossing |
| pump leakage in hold at ss, -40 °C (slow-cold crossing) | within 5 nA | | -0.04 | | pump bench at that crossing |
| IBIAS pin headroom at ss, -40 °C (slow-cold crossing) | at least 100 mV | | 295 | | pump bench at that crossing |
| **pump gm/I at ff, -40 °C with rscale 1.2, cscale 1.1** (fast-passive crossing, open, two attempts) | at most 8.5 /V | | | 10.29 | pump bench at that crossing |
| bandwidth, smallest, at ss, 105 °C with rscale 0.8, cscale 0.9 (slow-passive crossing) | at least 4 MHz | | 4.23 | | model bench at that crossing |
| phase margin, smallest, at the slow-passive crossing | at least 50° | | 54.6 | | model bench at that crossing |
| lock time at ss, -40 °C (slow-cold crossing) | at most 3 µs | | 2.792 | | model bench at that crossing, the logic against the model |

**Crossings.** Each block's shortest bench was also run once, outside CI, at the four crossings of the corner ranges: slow and cold (ss, -40 C, 0.665 V), fast and hot at low supply (ff, 105 C, 0.665 V), and each passive spread against the opposite transistors. The datasheet's Crossings section summarises them and doc/crossings.md, written by `make crossings`, holds every figure with the commit of its run, all on the current level shifter. The outputs deck and the spacing bench ran there before the phase gate's clear of a stopped clock, which moved the spacing bench's PH figures at tt by under 0.02 ps and 0.02%. Every case that stopped a block or missed a row there is now a row of the project's configuration, which CI runs at that crossing (table above): the clamps that conducted inside the window, the pump's hold at the slow-cold crossing, the IBIAS switch (now slvt, 295 mV of headroom there), the loop at the slow-passive crossing (met since the code table takes that crossing in), the cold start at the slow-cold crossing (met since the band search closes a band that only slower corners reach on trial, 2.79 µs), the ring's start-up at the fast-hot crossing (seed 5 latched with the balanced lift, met since the ring has a start-up kick, and with 20 seeds since the regulator is enabled halfway through the preset) and the pump's gm/I at the fast-passive crossing (10.29 /V, open after two attempts).

**Clock switches on transistors.** The clockswitch bench runs the bias, regulator, ring, taps and their loads, both clock switches, the buffers and the phase gates on transistors, with VC fixed at the corner's lock voltage for 4.0 GHz and the whole logic in Icarus through d_cosim, its preset, lock and LOR waits shortened by parameters (the logic bench runs the full ones). The logic's regulator enable stops and restarts the real ring, and fb and NEAR follow the real prescaler. CI runs 13 changes at each corner: every change of an output's source that a mode change makes, a power-down with the reference stopped high and RST_N with the taps running. The shortest phase is 49.48, 49.13 and 49.14% of the measured tap period at tt, ss_hot and ff_cold, an ordinary PH high phase, and no output is off the rails after reset. `make clockswitch-orders` runs every mode change the logic allows from every state it can reach; at tt its 61 changes gave a shortest phase of 49.48%. RST_N first cut CLK90 to 21% of the tap period, until the switch's static enable clear was delayed so that a running side drops its enable in its own low phase. With the real ring, RST_N then stopped a tap high before the switch dropped its enable, and the tap's PH output stayed high, until the phase gate learned to clear its latch when its clock stays high (doc/failures.md).

**Doubled wire loads.** `make wireload` runs every bench at the three corners with the estimated wire loads doubled, and the datasheet's table sets each row beside its figure in the CI run of de5e7cf. Every block bench keeps its rows except the detector: its up and dn lock pulses stay under VDD/2 at tt and ss_hot, so the pfd bench gives no figure there, and the model and loop benches, which time the aligned pulses at mid-swing, stop in their detector run at every corner. The spur bench stops on its own settling check at tt and ff_cold and gives -104.8 dBc at ss_hot. The pump's timing comes from upb and dnb, which stay full swing, so the whole transistor loop at tt is run alone at both scales (benches/wholeloop.toml): it locks after a 50 ps phase step, with a static phase error of 0.06 ps and 2.62 mW over the last 20 of its 60 cycles with the loads doubled (1.12 ps and 2.54 mW with the plain loads). Stronger up and dn drivers restored the detector's figures but moved the loop bench's frequency-step agreement at ff_cold to 50%, so they were reverted; the runts are open and in doc/failures.md.

## The loop model

The model (model/) is an edge-by-edge loop: the detector's state with its reset time, the pump's charge at each edge from the measured up and down currents against VC, the detector's own charge per cycle against the skew of its inputs (measured on the detector and pump, scaled with the pump current), exact integration of the filter, preset, clamps, leakage and regulator between edges (matrix exponentials), the ring's phase advanced with the band's measured f(VC) down to the clamps, and the dividers with their delay. A linear part gives the bandwidth and phase margin. Every figure comes from a parameter file that the model bench writes from block runs at one corner; model/params/tt.json is the typical one.

    build/venv/bin/python -m model model/params/tt.json
    build/venv/bin/python -m model model/params/tt.json --phase-step 50e-12 --csv phase_step.csv
    build/venv/bin/python -m model model/params/tt.json --frequency-step 0.001 --n 16 --band 6

The first prints every lock point (N, band, lock voltage, the table's pump code, Icp·Kvco/N, crossover, bandwidth and margin). The others start the edge model in lock, step the reference's phase or frequency, print the peak and settling of the response and write the phase error of every reference cycle. `--help` lists the rest. A ratio that the divider cannot set, a band or pump code that does not exist, a phase step of half a reference period or more, a frequency step outside -1 to 1, fewer than 20 cycles before or after the step, or a tolerance that is not positive is refused with a message and exit status 1, as is a step the loop cannot follow (a reference cycle without a phase error) or a run that ends before the error settles within the tolerance.

The model bench (`signoff sim signoff/tetvane.toml model --corner CORNER`) measures the blocks, writes CORNER.json, evaluates the linear loop at both ends of the lock span of every band that the search can give for each N, runs the logic against the model for the lock and relock times, runs a hold of several seconds of model time for the hold margin, and estimates the random jitter (datasheet, Random jitter).

Near lock the detector's later pulse is a runt, so the charge per cycle rises 1.3 to 2.2 times as steeply with the skew as the pump current alone would give. The model takes that curve from the detector run. Before it did, the model responded more slowly than the transistors and missed the 0.1% frequency step by 45% at tt and 61% at ff_cold (design failures, Loop model).

## The whole loop on transistors

The loop bench first finds the band and control voltage that give 4.0 GHz at N = 16 (band 6, VC = 0.379 V at tt), then finds the lock voltage on the whole deck with short runs, so that the phase-step run is a pure phase step. It then runs the top level, every block on transistors, from VC and C1 at that voltage with the reference 50 ps away from the feedback edge, for as many reference cycles as the model says the loop needs to settle plus the 20 judged cycles (32 at tt). A second run starts with the edges aligned and steps the reference frequency by 0.1%; its cycles before the step give the static phase error.

![Lock transient](doc/lock_tt.png)

| figure (loop bench, tt, schematic, CI run of 709869a) | value |
|---|---|
| settling to within 5 ps of the final error | 48 ns |
| static phase error, nominal (last 20 cycles before the frequency step) | 0.21 ps |
| detector and pump offset of the 20 seeds, σ / worst shift | 1.03 ps / -2.68 ps |
| static phase error, worst seed | -2.47 ps |
| power, both outputs into 10 fF | 2.69 mW |
| CPU time of the phase-step run | 9.4 min |
| CPU time of the frequency-step run | 10.7 min |
| CPU time of the lock-voltage search on the whole deck | 4.1 min |
| CPU time of the bench, block runs and the 20 offset seeds included | 29.1 min |

The phase-step run costs 9.4 CPU minutes in that run (5.9 in the CI run of de3948c, before the level shifter's keepers), under the 30 beyond which the behavioural stand-in would serve. Its length is the model's settling time plus the 20 judged cycles. After the 50 ps step the error overshoots to about +5 ps and then settles; the static phase error is taken from the frequency-step run's 20 cycles before its step, where the loop starts in lock. The plot is drawn by doc/plots.py from that run.

At ss_hot and ff_cold the loop bench makes the two stand-in runs: the detector, pump, filter and preset on transistors with the oscillator and dividers behavioural (fitted to that corner's ring bench around the lock voltage), and ten reference cycles on the whole transistor deck. Those ten cycles give exactly ten feedback edges, and in every cycle whose error is over 10 ps the detector's up pulse minus its down pulse has the sign of the error. The ten-cycle run finds its own first feedback edge after the counter's restart and places the reference 50 ps behind it as it goes, so no probe run repeats the 25 ns restart. The whole-loop deck uses the KLU solver, which runs it about a fifth faster with the same waveforms to a microvolt.

## The reference stop on transistors

The refstop bench starts the loop deck in lock at each corner's worst case for a lost reference: N = 16, the table's highest code for N = 16 (18), and the lowest lock voltage that the band search can give there. Every analog block is on transistors. The output clock switches, phase gates and buffers are left out, with the gates they put on the taps and on refo kept as load devices, and the deck's copy of the top level is checked against circuits/tetvane.sp on every run. The watchdog (rtl/tetvane_watchdog.sv) runs in Icarus through d_cosim, with LOCK held high, and drives the pump's hold through 1 kohm as the logic would, hold being hold_request, or not settled, or frozen.

After three reference cycles in lock the reference is held high. The run goes on until LOR is set and gives VC's closest approach to a rail and its drift in hold, the slope of C1 and C2's charge over whole feedback cycles. A DC run of the preset block gives the clamp level, where the block drives 10 nA into VC. VC drifts at that slope until a clamp holds it, so the margin after the run is the clamp on the side it drifts to, or the nearer clamp where the slope lies within three standard errors of zero. The row is the smaller of the two margins.

| figure (refstop bench, schematic, CI run of de3948c) | tt | ss_hot | ff_cold |
|---|---|---|---|
| band, lock voltage (V) | 6, 0.3790 | 7, 0.3862 | 4, 0.3965 |
| feedback minus reference at the three locked edges, first / last (ps) | -2.0 / -4.4 | -2.7 / -5.3 | -1.1 / -6.1 |
| pump frozen after the missing edge (ns) | 2.16 | 2.13 | 2.19 |
| LOR after the missing edge (ns) | 36.5 | 36.4 | 36.7 |
| lowest VC in the run (V) | 0.3692 | 0.3796 | 0.3824 |
| closest approach in the run (mV) | 320.9 | 278.8 | 338.4 |
| drift in hold (uV/us) | -1.88 ± 0.34 | 0.02 ± 0.21 | -1.82 ± 0.30 |
| clamp level on the drift's side, margin to its rail (mV) | 274.2 (ground) | 184.8 (either, VDD nearer) | 287.9 (ground) |
| row: rail margin (mV) | 274.2 | 184.8 | 287.9 |
| CPU time of the bench (min) | 1.30 | 1.28 | 1.48 |

The pump freezes on the first falling feedback edge after the missing reference edge, and VC falls 7 to 14 mV in the 2 ns for which DN pumps at code 18. Every corner is within the bench's CPU budget of 4 minutes in that run, which shared 8 cores with at most three other benches. Both levels of the stopped reference were run once at ss_hot, from a lock voltage 1.5 mV above the final one, and gave the same lowest VC (0.3800 V) and drift, so the bench runs only the high one. It runs without mismatch and not at the crossings.

![Model cold start](doc/model_lock_tt.png)

![Tuning curves](doc/tuning_tt.png)

## Modes and registers

The logic runs on the reference clock. The mode is written to register 0; writes to NDIV, ICP and BAND are taken only in power-down.

| mode | code | what the logic does |
|---|---|---|
| power-down | 0 | switches CLK0, CLK90 and PH[7:0] off, waits for both clock switches to acknowledge, then removes the regulator and the bias |
| start | 1 | enables the bias and the regulator, presets VC and C1, searches the band, loads the pump code, restarts the counter, releases the preset and closes the loop; the outputs follow the ring taps once LOCK is set |
| run | 2 | from power-down, closes the loop on the current band through the preset without a search; from a locked start, changes only the mode state; from hold, keeps VC, restarts the counter and releases the pump |
| hold | 3 | freezes the pump, so VC is held on the filter between the clamps |
| bypass | 4 | sends the reference to CLK0 and CLK90 through the glitch-free switches |

| address | bits | field | reset | description |
|---|---|---|---|---|
| 0 | 2:0 | MODE | 0 | 0 power-down, 1 start, 2 run, 3 hold, 4 bypass |
| 0 | 7 | status clear | | a write with bit 7 set clears LOL and CFG_ERR and leaves MODE as it is |
| 1 | 4:0 | NDIV | 16 | N, even, 10 to 16 |
| 2 | 4:0 | ICP | 0 | pump code in 5 µA steps, used only with ICP_OVR |
| 2 | 5 | ICP_OVR | 0 | use ICP in place of the table's code |
| 3 | 2:0 | BAND | 0 | band, used with BAND_OVR |
| 3 | 3 | BAND_OVR | 0 | skip the search and use BAND |

REG_RDATA always carries the status word: LOCK (bit 7), LOL (6, sticky), LOR (5), CAL_FAIL (4), CFG_ERR (3, sticky) and BAND (2:0). The datasheet gives the sequence, the search and the lock detector in full.

## Sign-off

The project is signed off by `signoff`, a tool this project needs (installed on the machine, not part of the repository). It runs every bench at the typical, slow and fast corners and holds each figure to the specification. Only a last line of `SIGNOFF PASS` is signed off; `SIGNOFF OPEN` means that everything that failed stands in signoff/pending with its reason.

`make check` runs `signoff run -j N` with N half the machine's cores and at least two, since most benches run two ngspice at once: four benches at once on 8 cores. The CI run of de3948c took 27 minutes of wall time on 8 cores and 111 CPU minutes (user and system of the whole run, from /usr/bin/time), of which the specification's benches took 18.4 minutes of wall time and the four planted faults 8.0. By the CPU figures that the benches print, the loop bench took 35.3 minutes (18.5 at tt, 7.8 at ss_hot, 9.0 at ff_cold), the model bench 10.7 at the three corners and 6.3 at the slow-passive and slow-cold crossings, the ring bench 8.3, the spur bench 7.4, the clockswitch bench 6.2, the spacing bench 5.4, the flow bench 4.6 and the refstop bench 4.1; the deck benches, the logic bench, the faults' reruns (the model bench at three corners for the filter fault, the flow for the flow fault), the tests and the Python set-up took the rest. The CI run of de5e7cf, whose benches differ only in the start of the ring's kick in three decks, took 34 minutes and 150 CPU minutes on the same machine with nothing else running, and earlier runs of nearly the same benches took 155 to 190 CPU minutes (CI runs of dcc83d9 and ac6a91a): each bench's own CPU figures vary by up to 45% from run to run. A 2-core machine was not tried. By these runs' figures, 111 to 190 CPU minutes are about 56 to 95 minutes of wall time there, within CI's 120, and each bench's time-out is at least twice its own CPU time, the wall time it would take on one of the two cores. The CI run of 98a6b6d had taken 256 CPU minutes and 57 minutes: signoff ran eight benches of two ngspice each on 8 cores, which nearly doubled each run's CPU time, and the model bench at ss_hot never ended, looping in the model at a ring breakpoint (both in doc/failures.md).

**CPU over the budget.** The CI run of 709869a (a clean clone with an empty HOME, nothing else on the 8-core machine) took 183 CPU minutes (10,853 s user and 138 s system) and 42 minutes of wall time, against the 170 that CI may spend. On a 2-core machine that is about 92 minutes of wall time, within CI's 120. By the benches' own figures in that run the loop bench took 53.2 minutes (29.1 at tt, 11.3 at ss_hot, 12.7 at ff_cold), the model bench 28.6 (4.1, 3.7 and 5.8 at the three corners, 8.7 at -40 °C and 6.3 with the slow passives), the clockswitch bench 19.3, the ring bench 17.2, the spur bench 11.9, the spacing bench 9.6, the refstop bench 8.3, the ringstart bench 7.2, the flow bench 7.0 and its planted fault's rerun 7.8, and the filter fault's three model reruns 1.4. The CI run of ce070e4 had taken 264 CPU minutes. The difference comes from these changes, none of which changed a check:

- A run cache for one sign-off (benches/runcache.py). `make check` names a fresh folder, and a deck that reaches the same subcircuits with the same stimulus, header and kit files as an earlier run is not simulated again. The loop and model benches share their block runs at each corner this way, and a planted fault reruns only the decks that reach the cell its patch touches (1.4 CPU minutes for the filter fault's model reruns, about 20 before).
- The whole-loop deck runs with the KLU solver, about a fifth faster with the same waveforms to a microvolt.
- The loop bench's ten-cycle run finds its own first feedback edge instead of repeating the 25 ns restart in a probe run (3.7 against 6.1 CPU minutes at ss_hot).
- The ringstart bench ends each start-sequence run once its start-up figures are final (its CI rows took 4.7 CPU minutes against 11.1, same figures), and the ring bench's start-up runs go on from a power-down state and, after a failed step, from a 1 ns checkpoint.
- The model bench's ring tables start a run whose step is over 10 ps at the shrink that passes, since every such run at tt had failed part way and been run again.
- The spacing bench runs each seed 0.3 of a period past its last predicted edge, so that no seed runs twice.

The budget is still not met. The largest costs left are the whole transistor loop at tt (the lock-voltage search, the phase-step and frequency-step runs, 24 CPU minutes), the clockswitch bench's taps runs at their 4.9 ps step, and the flow's detailed routing, paid twice. CPU figures of single runs on this machine swing by up to 50% with what else runs (one spacing deck took 9.6 and 6.2 s of user time at two times, both with a load near 4), so a bench is compared against its own runs on a quiet machine.

### Planted faults

Four slips that a designer could make are kept as patches in tests/faults/, and `signoff run` applies each to a copy of the project and reruns the row it names, which must then fail. Each patch's first lines say that it is a deliberate test bug. In the CI run of de3948c all four were caught (faults: 4 of 4 items passed, 479 s). The figures below are from the runs made when each fault was written.

| fault | what the patch changes | row that must fail | figure with the fault (run) |
|---|---|---|---|
| filter_ripple_decade | the filter's ripple capacitor C2 written 160p for 16p, which pulls the filter's upper pole next to the crossover | phase_margin (model bench) | 28.4 / 30.4 / 26.0 degrees at tt / ss_hot / ff_cold (model bench on a patched copy of a219a18) |
| clamp_reference_swap | the lower clamp's reference device gated from the upper clamp's level, so the clamp feeds VC inside the window | preset_leakage (preset bench) | 4733 / 4172 / 4949 nA (preset bench on a patched copy of a219a18) |
| lor_count_short | the watchdog's LOR count written 7 for 8, so LOR comes one divided cycle early | logic_bench (logic bench) | 1 failed case, LOR on the 9th divided edge after the missing reference edge for the 10th (logic bench on a patched copy of a219a18) |
| flow_crossing_bound_ns | the crossing bound written 0.4, in ns, in a constraint file that counts in ps | flow_setup (flow bench) | -0.202 ns (flow bench on a patched copy of df609a3) |

## Layout of the repository

| folder | contents |
|---|---|
| circuits/ | one SPICE subcircuit per block, the top level (tetvane.sp) and the behavioural oscillator for settling runs |
| rtl/ | the SystemVerilog logic, one part a file under tetvane_logic.sv, and the pump code table (generated) |
| model/ | the loop model (a Python package), its code table (generated), the tt parameter file and the cocotb harness that closes the logic around it |
| benches/ | ngspice decks, the model and loop bench script (tetvane.py), the logic bench (logic.py), the clock-switch bench (clockswitch.py with its deck and a logic wrapper with shortened waits), the code-table generator and their measurement module |
| flow/ | the logic's configuration, constraints and report script for OpenROAD-flow-scripts on asap7 |
| signoff/ | the sign-off configuration, a copy of the locked limits, and the pending list |
| tests/ | tests of the measurements, the model, the logic and the flow's report readers, with their input files in tests/cases/, and the planted faults (tests/faults/) |
| doc/ | datasheet, start-up and integration guide, design review table, design failures, plots and the script that draws them |

## Jobs

| command | what it does |
|---|---|
| `make model` | the model bench at tt, its plots and parameter file in build/model |
| `make model-release` | the last `make model` into model/params/tt.json and the datasheet's plots |
| `make check` | tests and the whole sign-off run |
| `make ring CORNER=ss_hot` | one bench at one corner (also loop, pump, preset, regulator, pfd, spacing, refstop, spur, clockswitch) |
| `make clockswitch-orders CORNER=tt` | the clockswitch bench through every mode change the logic allows, not only the CI set (about an hour of CPU) |
| `make logic` | the logic bench (cocotb in Icarus against the model, tt parameters) |
| `make flow` | the logic through OpenROAD-flow-scripts to a routed design, with its slack, violations and power (about 6 CPU minutes) |
| `make spur CORNER=tt` | the reference spur bench at one corner |
| `make table` | the ring bench at tt and the model bench at tt, ss_hot, ff_cold and the slow-passive crossing, then the pump code table (rtl/icp_table.svh and model/icp_table.csv) |
| `make blocks` | the development benches of the dividers and output blocks, standalone at tt |
| `make plots` | redraws the plots in doc/ from the last tt runs |
| `make wireload` | every bench figure with doubled wire loads beside the plain run |
| `make crossings` | each block's shortest bench once at the four crossings of the corner ranges (about an hour of CPU), tabled in doc/crossings.md |

Python packages come from PyPI into build/venv (numpy, scipy, numba, matplotlib, pytest, cocotb).
