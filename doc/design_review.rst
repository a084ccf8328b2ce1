Design review
=============

The plan was reviewed before any design work by reviewers who had no part in
it. Each finding below has a failing case worked through by hand, the change
made to the plan, and the test or run that shows the change works. A second
reading of the plan added R2-1 to R2-3. Where the test or run does not exist yet, the
row says so, and the part stands in signoff/pending.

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
     - Pump bench prints Icp at each corner. The model bench rows
       (bandwidth and phase margin at both ends of every lock span) do not
       exist yet.
   * - DR2
     - Whole-loop run time. From a 100 ps error the loop still holds 3% of
       it at 300 ns, and a settled run would take 33 to 49 minutes.
     - blocking
     - VC and C1 start at the lock voltage found first on the ring, with a
       50 ps error, for 400 ns. The frequency step is a separate run.
     - Loop bench at tt, its CPU time in the README. The frequency-step run
       does not exist yet.
   * - DR3
     - Preset settling. With a 10 kohm divider VC is still 0.07 V at the
       first count, and the search walks to the fastest band.
     - major
     - A class-AB follower of a 0.40 V divider drives VC and C1 through
       switches, asserted with the regulator enable.
     - Preset bench prints the time constant (under 50 ns at every corner).
       The model's cold-start run and the logic bench's order check do not
       exist yet.
   * - DR4
     - Band search rounds down, never measures band 0, and passes a target
       beyond band 7 without CAL_FAIL.
     - blocking
     - A fourth count on the neighbour picks the nearer band. CAL_FAIL is
       judged on the chosen band's own count.
     - Logic bench cases (band 0 lower half, beyond band 7, between bands)
       and the model's lock-time run; neither exists yet.
   * - DR5
     - Bank range. A binary bank spans 2.1:1 while the corners may need
       3.9:1.
     - major
     - Non-binary weights (29, 66, 149 fF) give a 3.2:1 bank with adjacent
       ratios of 1.09 to 1.26. The window alone spans more than 2.7:1,
       because the ring runs near threshold.
     - Ring bench at all three corners, spread in the README. The crossings
       run (ss cold, ff hot at low supply) has not been made yet.
   * - DR6
     - Spacing error. With sigma 1.5 ps the worst of 20 seeds passes only
       86% of the time.
     - major
     - Budget sigma 1.2 ps at ss_hot, fewest gates from tap to pin, lowest
       threshold devices, select logic off the clock path, equal tap loads.
     - Spacing bench; it does not exist yet.
   * - DR7
     - Static phase error at ss_hot reaches 12 to 13 ps before settling,
       with leakage left out.
     - major
     - Pump mismatch held by a replica servo, hold leakage and clamp
       leakage budgeted at 10 nA in all.
     - Pump bench prints mismatch at 0.30, 0.40 and 0.50 V and leakage in
       hold. Loop bench static phase error at tt; the other corners are not
       run on the whole loop yet.
   * - DR8
     - Reference dropout. DN stays on until the watchdog holds, and at
       ss_hot VC falls to 0.16 V, below the window.
     - blocking
     - A divided falling edge that finds DN high freezes the pump at once.
       A clamp holds VC above 0.28 V.
     - The clamp is in the preset block and its bench. The refstop bench
       and the model's hold margin do not exist yet.
   * - DR9
     - A count-only lock detector sets LOCK with any frequency error under
       1/64 and keeps it through a reference loss.
     - major
     - NEAR from a phase-window flip-flop in the detector, 64 cycles of NEAR
       and equal counts for LOCK.
     - PFD bench shows the NEAR window. The logic cases do not exist yet.
   * - DR10
     - In lock the reference and divided edges coincide, so first stages
       sample in their aperture.
     - major
     - Cross-domain signals are sampled on the other clock's falling edge,
       and the counter output is high for about half its period.
     - Divider bench shows the duty. The logic case with aligned clocks does
       not exist yet.
   * - DR11
     - Power-down order. The regulator collapses before the ring side of
       the clock switch releases, so CLK0 may stay high.
     - major
     - Outputs off and acknowledged before the regulator and bias go off.
       Forced clear of a side whose clock has stopped.
     - Outputs bench shows the forced clear. The clockswitch bench cases do
       not exist yet.
   * - DR12
     - PH[7:0] ungated, passing start-up and band steps to the pins.
     - major
     - Eight latch-based gates enabled with CLK0's switch.
     - The gates are in the loop deck, so their load and delay are in every
       loop figure. The clockswitch bench does not exist yet.
   * - DR13
     - Register writes while running leave the loop at a band that cannot
       reach the target.
     - minor
     - NDIV, ICP and BAND are written only in power-down.
     - Logic bench case; it does not exist yet.
   * - DR14
     - Jitter and power allocations recomputed: the ring needs about 11 mW
       for -90 dBc/Hz.
     - minor
     - Ring target -92 dBc/Hz, ring power up to 8 mW, total 12.6 mW.
     - Loop bench power at tt. The model's jitter by source does not exist
       yet.
   * - R2-1
     - In a long hold, leakage of either sign moves VC by about 0.05 V per
       ms on 200 pF, and with only a lower clamp VC runs to VDD, while the
       hold row looks at 10 us only.
     - major
     - An upper clamp holds VC below 0.52 V, as the lower one holds it above
       0.28 V. Both leak under 1 nA in the window.
     - Preset bench forces 10 nA into and out of VC and prints where VC
       ends, held by the project's rows clamp_high_margin and
       clamp_low_margin.
   * - R2-2
     - Static phase error signed off without device mismatch. At ss_hot the
       up source has about 130 mV of overdrive, so 10 mV of threshold offset
       moves its current by about 9%, and four matched devices give about
       18% sigma, 20 ps against 15 ps untrimmed.
     - major
     - The loop bench now runs the detector, pump and bias with 20 fixed
       mismatch seeds at every corner and adds the worst seed's offset to
       the static phase error it reports. The matching scheme is still to
       be chosen against it.
     - Loop bench (offset runs). The case holds: the worst seed moves the
       static phase error by about 24 ps at tt, so the row is open.
   * - R2-3
     - Writing run after a locked start presets VC to 0.40 V again while
       the clocks run, moving the command clock by some 360 MHz and losing
       lock. Hold to run discards the held voltage the same way.
     - major
     - Run uses the preset only when the loop was off. A locked start
       changes only the mode state. From hold, VC is kept, the counter is
       restarted from a reference edge and the pump released.
     - Logic bench case; the logic does not exist yet.
