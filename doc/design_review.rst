Design review
=============

The architecture was reviewed before any circuit was drawn, by reading and hand calculation, and changed wherever a failing case could be shown. A second reading of the architecture against the specification added C1 to C3. Each finding keeps the test or run that covers it. "At the corners, not yet run" marks a run that exists but whose corner figures come later.

.. list-table::
   :header-rows: 1
   :widths: 5 32 8 28 27

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - R1
     - The MUL difference left at the end of a phase carries into the next, so the loop integrates twice. At ss, mid-supply and 15 pF a carried fraction of 0.74 with r = 0.8 gives 67% overshoot.
     - high
     - Equaliser joins MULP and MULN during the t_D window. Carried fraction budgeted at 0.2.
     - ``make -C design carried`` (design/results/carried.md); overshoot and stability rows
   * - R2
     - The ramp only retraces the overshoot built during t_D, so eta is near 0.5. With I_ON of 0.12 uA the bandwidth at ss and 150 pF is 1.6 kHz.
     - high
     - Loop equations rewritten, I_ON of at least 0.23 uA at ss, t_D from a full-drive device.
     - gbw row at ss; ``make -C design tdelay``; model_gbw row once the model exists
   * - R3
     - A PD switch next to MUL dumps its internal node onto MUL at every swap, so both sides start below the trip point and no pulse is made.
     - high
     - PD switches at the rails, input devices next to MUL.
     - blocks/c_element.spice; static_error and gbw rows
   * - R4
     - At 10% and 90% of supply the two phases' slopes differ by orders of magnitude, so the slow phase's r and the fast phase's dead zone both grow.
     - high
     - r budgeted on the slower phase and the dead zone on the faster one; slope ratio of at most 1.5; current limiters at the rails.
     - ``make -C design slopes`` (design/results/slopes.md); stability and static_error rows
   * - R5
     - A ramp set by the mid-supply current grows 300 times faster from ss to ff while gate edges grow 100 times, so the dead zone reaches 2 to 3 mV at ff.
     - high
     - t_D from a full-drive device sets the ramp.
     - ``make -C design tdelay`` and ``make -C design pulse_loss`` (design/results/pulse_loss.md: 26 to 44 ns of lost pulse at tt, a 10 to 18 mV dead zone on the loop model, budget missed at every corner); static_error row
   * - R6
     - The kickback rule allowed 0.27 fF on INP, less than one minimum device, while offset needs wide nfets.
     - medium
     - Rule replaced by its result: the DC output shift between a 100 kohm and a 0 ohm source stays below 0.3 mV.
     - ``make -C design kickback`` (design/results/kickback.md: shift at most 0.12 mV, at ff; at tt and ss the output rests inside the dead zone, so the run shows little there)
   * - R7
     - An offset sigma of 5.5 mV fails the 20-sample mean plus three sigma row on 40% of seeds, and trip-inverter mismatch was left out.
     - medium
     - Sigma of at most 4.2 mV, budgeted term by term, trip mismatch included.
     - ``python3 -m budget.budget``; offset row; 200-sample run at the corners, not yet run
   * - R8
     - A start-up bench that starts the hold node at a rail measures slewing, 405 us at ss, not start-up.
     - medium
     - Hold node preset to the input, inner nodes preset with EN high from the start.
     - startup row (benches/startup.sp, presets 0 and 1)
   * - C1
     - With a fixed t_D at ss the pull-up at 10% of supply drives MUL into the rail within t_D, so the next ramp is short and the dead zone reaches 9 mV. A slope-ratio bench alone does not show it.
     - high
     - A current-limiting device per phase in each C-element (the rail switches, L 3 and L 6). The slope run reports absolute slopes and the implied MUL swing at 10, 50 and 90% in every corner.
     - ``make -C design slopes``; static_error row
   * - C2
     - Static error and PSRR are judged on identical halves, so trip mismatch, which changes with the swing and hence with input level and supply, never shows.
     - medium
     - Level-dependent trip offset added to the budget. Fixed-seed mismatch runs of the static and supply benches at typical, held to the same 3 mV and 34 dB.
     - Project rows static_error_mismatch and psrr_mismatch (signoff/rotor_follower.toml); ``python3 -m budget.budget``
   * - C3
     - Only a rising step was measured. A stronger output nfet overshoots falling steps while rising ones pass.
     - high
     - The step bench applies a rising and a falling 10 mV step and reports the lower bandwidth and the larger overshoot. The output devices are matched at mid-supply.
     - gbw, overshoot and stability rows (benches/step.sp)

The first review also checked, and found sound: the feedback sign through both C-elements, the trip inverters, the decoder and the output stage; the A, B, C, D sequence and the PD polarity; the complementary devices adding with the same sign; start-up with no stable stuck state; off-path leakage at the temperature extremes; EN falling mid-phase; the error budget's root-sum-square; kT/C at 150 pF; and the CPU estimate.
