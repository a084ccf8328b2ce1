# Tetvane

Tetvane is an integer-N clock PLL for a DRAM interface. From a 250 MHz reference it makes the command clock (CLK0) and a quarter-cycle strobe (CLK90) at 2.5 to 4.0 GHz, with eight ring phases 45 degrees apart, on ASAP7 FinFETs at 0.7 V. It is a pre-layout design, delivered as ngspice transistor netlists with their benches. The SystemVerilog logic, the Python loop model and the start-up sequence are not in the repository yet (see signoff/pending).

```
 REF -> refrx -+----------------> pfd -> pump -> filter -> regulator -> ring -> taps -+-> clkswitch -> outbuf -> CLK0, CLK90
               |                   ^  |    ^hold    ^preset    ^enable     ^band      +-> phase gates -> PH[7:0]
               |                   |  +NEAR|        |          |                      |
               |                   +--- counter <-- div2 <---------------------------+ (180 degree tap)
               |                      /5../8
               +-> logic (registers, sequencer, lock, watchdog, switch control) <- fb
```

The charge pump steers its sources, never switching them off, and a unity-gain buffer holds the off side at VC, so charge sharing cannot kick the filter. The ring runs from a regulator that follows VC and has a three-bit capacitor bank for eight bands.

## Results

Every figure is from a schematic view (no layout exists on ASAP7 here) and names its bench and corner. The limits are the specification's.

| row | limit | tt | ss_hot | ff_cold | run |
|---|---|---|---|---|---|
| range_low (slowest band at VC = 0.30 V) | at most 2.5 GHz | 0.88 | 0.77 | 1.01 | ring bench |
| range_high (fastest band at VC = 0.50 V) | at least 4.0 GHz | 7.90 | 5.77 | 10.87 | ring bench |
| band_overlap | at least 10% | 86 | 80 | 90 | ring bench |
| lock_typical | locked | locked | | | loop bench, whole loop on transistors |
| lock_corners | locked | locked | locked | locked | loop bench: tt whole loop on transistors; ss_hot and ff_cold the behavioural-oscillator settling run plus ten reference cycles on transistors |
| static_phase_error | at most 15 ps | -3.4 | -4.8 | -4.5 | loop bench: tt whole loop; ss_hot and ff_cold behavioural settling run |
| power | at most 20 mW | 2.36 | | | loop bench, whole loop, both outputs into 10 fF |
| pump mismatch at 0.30 / 0.40 / 0.50 V (own row) | within 5% | 0.01 / -0.05 / -0.26 | 0.04 / -0.04 / -1.16 | 0.00 / -0.06 / -0.14 | pump bench |
| pump leakage in hold (own row) | within 5 nA | -0.04 | -0.04 | -0.05 | pump bench |
| preset time constant (own row) | at most 50 ns | 9.8 | 15.8 | 6.2 | preset bench |
| clamp margin to VDD / ground with 10 nA forced (own row) | at least 100 mV | 175 / 292 | 149 / 291 | 205 / 294 | preset bench |
| preset leakage into VC, preset off (own row) | within 5 nA | -0.20 | -0.16 | -0.26 | preset bench |

Every other row of the specification is open and listed in signoff/pending with its reason. The figures above are from one CI run (`.ci/run` on a clean clone), in which `signoff run` ended with SIGNOFF OPEN: 15 of 33 items met, and the other 18 on the pending list.

## The whole loop on transistors

The loop bench first finds the band and control voltage that give 4.0 GHz on the ring bench's circuit (band 5, VC = 0.4217 V at tt). It then runs the top level, every block on transistors (646 devices), from VC and C1 preset there. The supply and IBIAS ramp up in 1 ns, the pump is held and the counter kept in restart for the first 25 ns while the bias settles, and a short probe run of the same deck gives the first feedback edge. The reference is placed 50 ps behind that edge at the detector, and the run lasts 400 ns at a 5 ps maximum step.

![Lock transient](doc/lock_tt.png)

| figure (loop bench, tt, schematic) | value |
|---|---|
| initial phase error | -51.5 ps |
| settling to within 5 ps of the final error | 252 ns |
| static phase error (last 20 cycles) | -3.4 ps |
| largest error in the last 20 cycles | 4.3 ps |
| power, both outputs into 10 fF | 2.36 mW |
| CPU time of the whole-loop runs (probe and 400 ns) | 34.3 min |
| CPU time of the bench, lock-voltage search included | 36.2 min |

The error overshoots to +34 ps before it settles, because the ring in the whole deck runs about 0.2% slower at the preset voltage than the ring bench's circuit (the taps see their real loads there), so the run is a phase step with a small frequency step on top. The CPU time follows about 10 ms per simulated ns per 1000 devices here: the first deck, with 818 devices, took 49.9 min for the same run. CI's wall time on 8 cores was 37 minutes.

At ss_hot and ff_cold the loop bench makes the two stand-in runs: the detector, pump, filter and preset on transistors with the oscillator and dividers behavioural (fitted to that corner's ring bench around the lock voltage), and ten reference cycles on the whole transistor deck. Those ten cycles give exactly ten feedback edges, and in every cycle whose error is over 10 ps the detector's up pulse minus its down pulse has the sign of the error.

![Tuning curves](doc/tuning_tt.png)

The ring bench at the three corners measures the spread from ss_hot to ff_cold at VC = 0.40 V as 1.71 (band 7) to 1.82 (band 0). The bank spans 3.2 (band 0 to band 7 at 0.40 V) and each band's window span (0.30 to 0.50 V) is at least 2.2 at ss_hot, so bank span times window span is 7.0 against the 3.2 that 1.6 times the spread times 1.1 requires. At N = 16 the loop bench picks band 5 at tt (VC 0.422 V), band 7 at ss_hot (0.383 V) and band 4 at ff_cold (0.395 V). The gain there is 18.5 GHz/V at tt (ring bench, band 5 at 0.40 V), and 16.3 and 24.8 GHz/V at ss_hot and ff_cold (the loop bench's fit at the lock voltage).

## Sign-off

The project is signed off by `signoff`, a tool this project needs (installed on the machine, not part of the repository). It runs every bench at the typical, slow and fast corners and holds each figure to the specification. Only a last line of `SIGNOFF PASS` is signed off; `SIGNOFF OPEN` means that everything that failed stands in signoff/pending with its reason.

The test that CI runs is

    make check

which builds the Python environment, runs the measurement tests, runs `signoff run signoff/tetvane.toml` and prints the pending list. `.ci/run` installs what it needs and calls it.

## Layout of the repository

| folder | contents |
|---|---|
| circuits/ | one SPICE subcircuit per block, the top level (tetvane.sp) and the behavioural oscillator for settling runs |
| benches/ | ngspice decks and the bench script (tetvane.py) with its measurement module |
| signoff/ | the sign-off configuration, a copy of the locked limits, and the pending list |
| tests/ | tests of the measurement code, with their input files in tests/cases/ |
| doc/ | datasheet, design review table, design failures, plots and the script that draws them |

## Jobs

| command | what it does |
|---|---|
| `make check` | tests and the whole sign-off run |
| `make ring CORNER=ss_hot` | one bench at one corner (also loop, pump, preset) |
| `make blocks` | the development benches of the detector, dividers, output blocks and regulator, standalone at tt |
| `make plots` | redraws doc/tuning_tt.png and doc/lock_tt.png from the last tt runs |
| `make wireload` | every bench figure with doubled wire loads beside the plain run |

Python packages come from PyPI into build/venv (numpy, scipy, numba, matplotlib, pytest, cocotb).
