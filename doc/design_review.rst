Design review
=============

The plan was reviewed before any design work by reviewers who had no part in
it. Each finding below has a failing case worked through by hand, the change
made to the plan, and the test or run that shows the change works. A second
reading of the plan added R2-1 to R2-3, and a review of the revision after the
first loop added R3-1 to R3-7. The plan's output duty and edge corrector were
reviewed after the first release (C-1 to C-5), and S-1 covers the ring's start
in the chip's own sequence. A reading of the model and loop benches against a
CI run added R4-1 to R4-3, the parts of that reading built so far. Where the test or run does not exist yet, the row
says so, and the part stands in signoff/pending.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR1
     - Loop gain spread. At ss_hot with R +20%, the table +20% and a high
       Kvco the loop reaches 19 MHz at 48 degrees; at ff_cold it falls to
       3.9 MHz. The planned spread of Icp R Kvco / N was 5:1 against about
       3.6:1 allowed.
     - blocking
     - The pump's unit current is 3/7 of VDD across a 30 kohm resistor of the
       filter's kind, so Icp R ignores rscale. Five code bits of 2.5 uA, a
       table by N and band. The measured Kvco is three times the plan's, so
       the filter was scaled to R = 750 ohm, C1 = 190 pF, C2 = 8 pF to keep
       the same loop gain at 35 uA.
     - Pump bench prints Icp at each corner. Model bench rows bandwidth_low,
       bandwidth_high and phase_margin at both ends of every lock span the
       search can give, at every corner. The design point has since moved to
       70 uA at N = 16 in 5 uA steps with R = 375 ohm, C1 = 380 pF and
       C2 = 16 pF. bandwidth_low missed at ss_hot (3.18 MHz in the CI run
       of 8167ac9) until the code table was raised for the entries that
       only slow silicon chooses, from the model bench's parameter files at
       each corner and the slow-passive crossing (datasheet, Loop design
       point).
   * - DR2
     - Whole-loop run time. From a 100 ps error the loop still holds 3% of
       it at 300 ns, and a settled run would take 33 to 49 minutes.
     - blocking
     - VC and C1 start at the lock voltage found first on the ring, with a
       50 ps error, for 400 ns. The frequency step is a separate run.
     - Loop bench at tt, its CPU time in the README, and the frequency-step
       run started in lock (model_phase_step and model_frequency_step,
       met at every corner since the model takes the detector's charge
       against skew from the detector run).
   * - DR3
     - Preset settling. With a 10 kohm divider VC is still 0.07 V at the
       first count, and the search walks to the fastest band.
     - major
     - A class-AB follower of a 0.40 V divider drives VC and C1 through
       switches, asserted with the regulator enable.
     - Preset bench prints the time constant (under 50 ns at every corner).
       The logic bench's cold starts run the preset for 64 reference cycles
       before the first count, against the model.
   * - DR4
     - Band search rounds down, never measures band 0, and passes a target
       beyond band 7 without CAL_FAIL.
     - blocking
     - A fourth count on the neighbour picks the nearer band. CAL_FAIL is
       judged on the chosen band's own count, and a count that only some
       corners can reach closes the loop on trial, failing if LOCK does not
       follow within 512 cycles.
     - Logic bench cases band0_lower_half, unreachable, unreachable_trial,
       unreachable_far, top_band_trial and between_bands, and the model
       bench's lock_time (worst of N = 10 and 16 and of a target at each
       end of a band) at the corners and the slow-cold crossing.
   * - DR5
     - Bank range. A binary bank spans 2.1:1 while the corners may need
       3.9:1.
     - major
     - Non-binary weights (29, 66, 149 fF) give a 3.2:1 bank with adjacent
       ratios of 1.09 to 1.26. The window alone spans more than 2.7:1,
       because the ring runs near threshold.
     - Ring bench at all three corners, spread in the README, and the
       crossing runs (see R3-1).
   * - DR6
     - Spacing error. With sigma 1.5 ps the worst of 20 seeds passes only
       86% of the time.
     - major
     - Budget sigma 1.2 ps at ss_hot, fewest gates from tap to pin, lowest
       threshold devices, select logic off the clock path, equal tap loads.
     - Spacing bench, 20 seeds at every corner, and the own row ph_spacing
       for equal tap loads. Open: the worst seed gives about 8 to 9 ps
       against 4 ps at every corner (README), with a sigma of 2.8 to 3.4 ps,
       after five recorded attempts. The
       ring's inverters (about 2.5 ps) and the taps' input devices (about
       2 ps) carry most of it, since both switch near threshold; the path
       after the taps is inside its 0.6 ps.
   * - DR7
     - Static phase error at ss_hot reaches 12 to 13 ps before settling,
       with leakage left out.
     - major
     - Pump mismatch held by a replica servo, hold leakage and clamp
       leakage budgeted at 10 nA in all.
     - Pump bench rows for mismatch at 0.30, 0.375 and 0.45 V at codes 6,
       14 and 20 and for leakage in hold. Loop bench static_phase_error at
       every corner (whole loop at tt, stand-in runs elsewhere).
   * - DR8
     - Reference dropout. DN stays on until the watchdog holds, and at
       ss_hot VC falls to 0.16 V, below the window.
     - blocking
     - A divided falling edge that finds DN high freezes the pump at once.
       A clamp holds VC above 0.39 of VDD (0.26 to 0.29 V).
     - The clamp is in the preset block and its bench. Model bench row
       hold_rail_margin, and the logic bench's reference_loss case (pump
       frozen 2 ns after the missing edge). The refstop bench runs the loop
       on transistors with the watchdog in Icarus from the lowest lock
       voltage at code 14: frozen 2.1 ns after the missing edge at every
       corner, and 292.9, 194.2 and 294.0 mV from a rail at tt, ss_hot and
       ff_cold.
   * - DR9
     - A count-only lock detector sets LOCK with any frequency error under
       1/64 and keeps it through a reference loss.
     - major
     - NEAR from a phase-window flip-flop in the detector, 64 cycles of NEAR
       and equal counts for LOCK.
     - PFD bench shows the NEAR window. Logic bench cases frequency_error,
       cycle_slip and reference_loss.
   * - DR10
     - In lock the reference and divided edges coincide, so first stages
       sample in their aperture.
     - major
     - Cross-domain signals are sampled on the other clock's falling edge,
       and the counter output is high for about half its period.
     - Divider bench shows the duty. Logic bench case aligned (10 us with
       the clocks within 10 ps, no false LOR or LOL).
   * - DR11
     - Power-down order. The regulator collapses before the ring side of
       the clock switch releases, so CLK0 may stay high.
     - major
     - Outputs off and acknowledged before the regulator and bias go off.
       Forced clear of a side whose clock has stopped.
     - Outputs bench shows the forced clear. Logic bench cases power_down and
       power_down_stopped_tap check the order. The clockswitch bench runs
       both switches on transistors with the logic, including power-down with
       the reference stopped high (released by LOR) and RST_N with the taps
       running.
   * - DR12
     - PH[7:0] ungated, passing start-up and band steps to the pins.
     - major
     - Eight latch-based gates enabled with CLK0's switch.
     - The gates are in the loop deck, so their load and delay are in every
       loop figure. The clockswitch bench measures every PH phase across the
       mode changes.
   * - DR13
     - Register writes while running leave the loop at a band that cannot
       reach the target.
     - minor
     - NDIV, ICP and BAND are written only in power-down.
     - Logic bench case registers (writes in every mode, odd and
       out-of-range N, a bad MODE).
   * - DR14
     - Jitter and power allocations recomputed: the ring needs about 11 mW
       for -90 dBc/Hz.
     - minor
     - Ring target -92 dBc/Hz, ring power up to 8 mW, total 12.6 mW.
     - Loop bench power at tt, and the model bench's jitter by source at
       every corner (datasheet, Random jitter).
   * - R2-1
     - In a long hold, leakage of either sign moves VC by about 0.05 V per
       ms on 200 pF, and with only a lower clamp VC runs to VDD, while the
       hold row looks at 10 us only.
     - major
     - An upper clamp holds VC below 0.76 of VDD (0.47 to 0.54 V), as the
       lower one holds it above 0.39 of VDD. Both leak under 1 nA in the
       window.
     - Preset bench forces 10 nA into and out of VC and prints where VC
       ends, held by the project's rows clamp_high_margin and
       clamp_low_margin. Model bench row hold_rail_margin holds VC for
       seconds of model time with the largest measured hold leakage of
       either sign.
   * - R2-2
     - Static phase error signed off without device mismatch. At ss_hot the
       up source has about 130 mV of overdrive, so 10 mV of threshold offset
       moves its current by about 9%, and four matched devices give about
       18% sigma, 20 ps against 15 ps untrimmed.
     - major
     - The loop bench runs the detector, pump and bias with 20 fixed
       mismatch seeds at every corner and adds the worst seed's offset to
       the static phase error it reports. The case held for the first loop
       (38 to 41 ps), and the pump and detector were redesigned (R3-2).
     - Loop bench static_phase_error (offset runs with 20 seeds) at every
       corner.
   * - R2-3
     - Writing run after a locked start presets VC to 0.40 V again while
       the clocks run, moving the command clock by some 360 MHz and losing
       lock. Hold to run discards the held voltage the same way.
     - major
     - Run uses the preset only when the loop was off. A locked start
       changes only the mode state. From hold, VC is kept, the counter is
       restarted from a reference edge and the pump released.
     - Logic bench case modes (run after a locked start with no preset or
       restart, hold back to run with VC kept).
   * - R3-1
     - Range at the slow-cold crossing. Below the temperature-inversion
       point, ss at -40 C and 0.665 V was estimated to reach only 3.2 to
       4.1 GHz in band 7 at the new 0.45 V top of the window.
     - checked, wrong for the top
     - The ring bench's run length now follows the ring, so a slow ring gets
       enough edges, and the coverage budget takes its spread from the three
       corners and both crossings.
     - Ring bench at both crossings, outside CI: ss at -40 C reaches 0.487 to
       5.23 GHz and ff at 105 C and 0.665 V 1.52 to 8.89 GHz. Bank span times
       window span is 5.68 against the 3.97 that the spread of 2.26 needs.
   * - R3-2
     - Static phase error budget. A 30 ps overlap with 15% current mismatch
       sigma gives 4.6 ps sigma, and the worst of 20 seeds reaches 15 to
       18 ps. The detector still asked for a 40 ps reset pulse.
     - major
     - Up and down sources in strong inversion (gm/I of 7 to 8 per volt), an
       UP/DN overlap of 11 to 16 ps, a pmos half on the down switch, and a
       servo on the sinks.
     - Loop bench static_phase_error with 20 seeds at every corner, and the
       pfd bench's overlap and no-dead-zone rows.
   * - R3-3
     - Jitter through the loop. Noise on VC and VREG reaches the output
       through the loop's 1/(1+L), whose noise bandwidth is about 2 MHz, and
       the first regulator's 8.3 nV/rtHz alone gives 3.8 ps.
     - blocking
     - Regulator input pair at 200 uA a side with degenerated mirrors.
       Icp 70 uA at N = 16 in 5 uA steps, R = 375 ohm, C1 = 380 pF,
       C2 = 16 pF.
     - Regulator bench row regulator_input_noise (at most 4.3 nV/rtHz from
       1 to 125 MHz, every corner) and the model bench's jitter row, whose
       regulator share is the largest at every corner.
   * - R3-4
     - Whole-loop CPU time. The tt phase-step run cost 34 minutes, over the
       30 beyond which the stand-in serves.
     - major
     - The loop bench finds the lock voltage on the whole deck, so the run is
       a pure phase step, and takes its length from the model's settling.
     - Loop bench phase_step_run_cpu_min, recorded in the README: 16.2
       minutes at tt, 33 reference cycles.
   * - R3-5
     - Kvco row. Kvco falls with frequency, so a Kvco limit fails at N = 10
       although the table's larger code keeps the loop right.
     - minor
     - The loop is judged by Icp Kvco / N with the table's code at every
       lock point.
     - Model bench bandwidth and phase margin rows at both ends of every lock
       span the search can give.
   * - R3-6
     - Ring start-up. Each single-ended path is a loop of eight inverters,
       so a common-mode latched state exists, and every bench started the
       ring with .ic.
     - major
     - Seeds latched at ff, 105 C, 0.665 V. Part of each stage's fixed
       capacitance returns to VREG with the lifted side alternating, so it
       draws no ripple on VREG at the ring frequency, and it therefore drives
       no running mode either. Two kick devices pull r4 and r5 up from VREG
       while VREG comes up and are off once it has settled.
     - Ring bench row ring_startup (nominal and 20 seeds from power-down at
       every corner) and row ring_startup_fast_hot (nominal and the two
       seeds that latched, 5 and 20).
   * - R3-7
     - Regulator offset under mismatch. VREG - VC had about 25 mV sigma,
       because the input pair and its four mirror devices ran in weak
       inversion.
     - major
     - Degenerated mirrors leave mostly the input pair's offset: 15.8 mV
       sigma at tt in the ring bench, with every device of the bias,
       regulator, ring and taps mismatched.
     - Ring bench rows for the range, overlap and lock margin with the worst
       of 20 regulator seeds, and the offset sigma.
   * - C-1
     - Tap duty. Without mismatch CLK0, CLK90 and the tap t0 were high for
       62.6% of the period at tt, 68.6% at ss_hot and 58.5% at ff_cold, and
       PH0 for 63.8, 70.3 and 59.5%. The low phase at ss_hot was 31% of the
       period, under the runt row's 40%, which passed only because the
       clockswitch bench drove its switches from sine stand-ins at 50%.
     - blocking
     - The level shifter's latch pull-ups are gated by their own ring node,
       and cross-coupled keepers make both outputs cross mid-swing together
       (Design failures, Output duty). The clockswitch bench runs the ring
       and taps on transistors.
     - Spacing bench rows duty_clk0, duty_clk90 and duty_ph (nominal, 50 ± 2%)
       and their worst-seed rows (50 ± 4%), with the four intervals printed,
       at every corner, and once at the four crossings (Crossing runs).
       Clockswitch bench rows runt_free and known_after_reset on the real
       ring and taps.
   * - C-2
     - Chopping by summing decisions. The sum of sign(x + o) and sign(x - o)
       is zero for every error under the comparator's offset, a dead zone of
       ±5.3 ps sigma at ss_hot and 4.0 GHz.
     - blocking
     - Decode gates swapped every reference cycle ahead of one shared
       average, an auto-zeroed comparator and a budget for edge-common terms.
     - Not built. The edge corrector is not part of this release, so no
       bench covers it yet.
   * - C-3
     - Coupled comparisons. With CLK90's path 12 ps slow, halving one code at
       a time drives two codes to their range ends and sets CAL_FAIL on a
       part that needs 12, 0 and 12 ps.
     - major
     - A decoupled order: CLK0's duty first, then CLK90's rising and falling
       codes against their own intervals. CAL_FAIL only for a code that stays
       at an end after tracking.
     - Not built. No logic of the corrector exists yet, so no case covers it.
   * - C-4
     - Averaging time. A first-order average fast enough for one 4 ns
       decision leaves 11.7 ps of ripple, and settled decisions for every
       seed on transistors would cost 3.5 to 4.4 CPU hours.
     - major
     - Two RC sections or more, about four reference cycles a chop state.
       CI measures the intervals against codes and the detector's residual,
       and the whole calibration is a recorded make target.
     - Not built. The spacing bench prints the four intervals today, which
       the corrector's range will be sized from; the detector and its make
       target do not exist.
   * - C-5
     - Code steps. An override write from 0 to 127 moves an edge by 40 ps
       and leaves a 34% phase, and a binary carry with skew between bits
       shows a wrong code for an edge in flight.
     - major
     - Search moves of at most 16 steps, override writes only in power-down,
       toggled bits thermometer-coded or updated in an edge-free window.
     - Not built. No delay codes exist yet, so the clockswitch bench has no
       case of codes stepping while the outputs run.
   * - S-1
     - Ring start in the chip's order. The sequencer raised the regulator
       enable with the preset, so VREG followed VC up while the preset
       charged C1. The kick's gates lagged VREG by under 110 mV, and at
       ss_hot the ring made its third full-swing rise 20.7 to 23.8 ns after
       the enable, against a 20 ns limit. The ringstart bench had ramped VC
       in 1 ns and never showed it.
     - major
     - The sequencer raises regen 33 reference cycles after the bias enable
       and the preset, when VC is within a few mV of its level. VREG rises
       in 1.0 to 1.5 ns and the kick's gates lag it by 245 to 330 mV, and the
       regulator is off for at least 132 ns before every enable.
     - Ringstart bench rows ring_startup_sequence (nominal and seeds 5 and
       20 at tt and ss_hot, nominal and 20 seeds at ff_cold, VC from the
       preset block, slowest start 3.56 ns) and ring_startup_fast_hot
       (nominal and 20 seeds). The logic bench fails any case whose regen
       rises before 32 cycles of preset.
   * - R4-1
     - A failed case passed. The model bench printed a failed cosim case
       (a wrong band, CAL_FAIL or a dropped LOCK) and still gave its lock
       and relock times, so a corner with a failed case could meet
       lock_time.
     - major
     - The bench counts its failed lock and relock cases.
     - Rows model_cases (tt, ss_hot, ff_cold), model_cases_slow_cold and
       model_cases_slow_passives, at most 0: 0 everywhere in model bench
       runs mc_tt, mc_ss and mc_ff_cold.
   * - R4-2
     - The model's command line. Ratios the divider cannot set, steps the
       loop cannot follow, too few cycles and a negative tolerance gave a
       wrong result, nan or a traceback with exit status 0 or 1.
     - minor
     - Each is refused with a message and exit status 1 before the run, and
       a run that loses lock or ends unsettled fails.
     - tests/test_model_command.py, one case for each input.
   * - R4-3
     - The main job changed the checkout. `make model` in a fresh clone
       rewrote model/params/tt.json and two plots.
     - minor
     - `make model` writes into build/model and says where;
       `make model-release` refreshes the committed files.
     - `make model` in a fresh clone exited 0 with a clean git status.
