Stability at 90% of supply on the drawn core
============================================

On the schematic the falling 10 mV step at 90% of supply and 15 pF overshot by 1.37%. On the extracted core it overshoots by 32.49% (step bench at tt), while the step at 10% stays at 0.43%. The extracted wiring puts 12 to 18 fF on MUL, MULB and PD, so the loop period at 90% grew to about 4.2 us at tt and every ramp got longer.

What the runs show
------------------

We ran the step bench's falling step at 90% by hand on the extracted netlist that ``signoff sim`` wrote (step moved to 40 us, 10 ns maximum step, so times are good to 10 ns) and read every phase. The table gives the phases after the input step. The time difference is MULBP's crossing less MULBN's, and OUT is taken at the phase's two PD edges.

.. list-table::
   :header-rows: 1

   * - Phase
     - Length
     - OUT above input at start
     - MULB time difference
     - Pulse
     - OUT moves
   * - pull-up
     - 3.42 us
     - 4.3 mV
     - -180 ns
     - DN 210 ns
     - -10.54 mV
   * - pull-down
     - 0.80 us
     - -6.2 mV
     - +10 ns
     - none
     - -0.44 mV
   * - pull-up
     - 3.65 us
     - -6.7 mV
     - +260 ns
     - UPB 220 ns
     - +5.63 mV

At 90% the pull-up phase takes about 3.1 to 3.4 us of the period and the pull-down about 0.8 us. MUL reaches VSS in every pull-down (its minimum is -9 mV), so the next pull-up retraces the whole way from the rail to the trip point, and most of that time is spent near the trip point, where the complementary follower XMNX has only about 0.22 V of gate drive. The pull-up therefore turns each millivolt of error into about 40 ns, the fast pull-down into a few nanoseconds. The output nfet at OUT = 90% has its full 0.45 V across it and carries about 0.75 uA, so one DN packet is about 2 times the error on 15 pF and the step overshoots in a single packet. The UPB packet back is smaller, because the output pfet has only 50 mV across it. The DN pulse comes out about 30 ns longer than the MULB difference, because in a pull-up phase the decoder's MULBNN inverter delays the end of DN.

Two changes to the C-element were screened the same way and made the 90% step worse. XMNX at L 0.5 (for more current at low gate drive) adds its channel to MUL while it is on and lengthened the pull-up to 3.8 to 4.9 us. A longer pull-down limiter (XMNS L 12) stops MUL short of VSS but leaves the pull-up about as slow. A stronger pull-up limiter (XMPS L 2) changed nothing, since XMNX and not the limiter sets the pull-up near the trip point.

Cause
-----

The loop's gain per phase at 90% is the slow pull-up's time per millivolt times the output nfet's current, about 40 ns/mV times 0.75 uA over 15 pF, or 2. The extra wiring of the drawn core lengthened the pull-up enough to take it from below 1 to about 2.

Fix tried
---------

Cutting the output nfet XMNO from W 2.5 to W 1.2 or W 1.8 brings the 90% overshoot to 1.4 to 1.6% and keeps the gain-bandwidth at 6.3 to 9.8 kHz (doc/attempts.rst, "Stability at 90% of supply on the drawn core"). None of these is kept, because each one moves the static error from 0.79 mV to 4.6 to 5.1 mV.

The static error is set at 10% of supply, where the DN pulses fire in the pull-down phase. There the decoder's MULBNN inverter shortens them instead, the lower path loses pulses up to about 66 ns, and the pull-down gives only about 13 ns/mV. A hand-run falling step at 10% and 15 pF on the committed core is 5.2 to 5.5 mV above the input within a few periods and then creeps down by about 7 uV/us, so the lower dead zone there is about 5 mV wide. The static bench reads 0.70 mV at 10% only because the large packets of the W 2.5 nfet carry OUT deep into that zone on the way down from mid-supply. With smaller packets OUT stops at the upper edge, 4.5 to 5.1 mV. Doubling the decoder's complement inverters narrowed the zone by about 0.5 mV, which is not enough.

The output nfet can be cut for the 90% step only once the 10% dead zone is below about 3 mV. That needs the lower path's pulse loss at a pull-down phase well under the 66 ns it is now, or a longer pull-down ramp at 10%, and neither was found in a W or L change of the existing devices here.
