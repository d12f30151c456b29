Attempts on rows not met
========================

Each attempt below changed the core and was judged on hand-run transients at tt (10 mV steps at 15 pF, settled at the level named, with the output averaged over whole PD periods). The rows are judged at every corner by `signoff run`; the corner results are in the README's table and the open rows in signoff/pending.

Overshoot and stability at 15 pF
--------------------------------

.. list-table::
   :header-rows: 1

   * - Attempt
     - Change
     - Result at tt, 15 pF
   * - 1
     - Output pfet W 6 L 1, nfet W 6 L 0.5, trip chain with first stage pfet W 0.42 L 3, nfet W 3 L 0.15
     - Mid-supply rising step settles in one period with no overshoot; falling step overshoots by 65%.
   * - 2
     - Output pfet W 5, nfet W 4; faster trip chain (first stage pfet L 0.5, nfet W 8)
     - Trip point rose to 0.267 V and the follower at 90% of supply fell into a limit cycle of about 80 mV peak to peak.
   * - 3
     - First stage pfet L 1, nfet W 8 L 0.15 (trip point 0.226 V)
     - Mid-supply 15% rising and 27% falling; 90% falling step undershoots by 150%.
   * - 4
     - Output sized for I_ON of 0.23 uA at ss (pfet W 3 L 0.5, nfet W 10 L 0.5)
     - Limit cycle 16 mV below the input at mid-supply; not kept (doc/notes/04-output-stage-drive.rst).
   * - 5
     - Attempt 3 with the output nfet cut to W 2.5, matched to the pfet at mid-supply
     - Mid-supply 13% rising and no falling overshoot; 9% at 90% of supply. Kept.
   * - 6
     - Attempt 5 with a faster trip chain (first stage pfet L 0.5, nfet W 16) to shorten the ss period
     - gbw 14.7 kHz and 13.4% at mid-supply, but the follower at 90% of supply and 15 pF never settled (step bench through ``signoff sim``, tt). Not kept.

At ss and ff the rows are not met with attempt 5. At ss the loop period is about 150 us (design/results/carried.md), so a 500 us bench holds too few periods to average, and the slope ratio at 10% and 90% of supply is 35 to 100 (design/results/slopes.md). The next lever is the trip chain's delay, which at tt is four to five times t_D and sets the MUL swing.

Offset
------

Each attempt was judged on the offset bench at tt with 20 mismatch samples (``signoff sim signoff/rotor_follower.toml offset --corner tt``; the first one is the CI run).

.. list-table::
   :header-rows: 1

   * - Attempt
     - Change
     - Mean plus three sigma
   * - 1
     - Direct nfet of the C-element W 10 L 0.15 (as built)
     - 46.55 mV (mean 3.2 mV, sigma 14.4 mV)
   * - 2
     - Direct nfet W 16 L 0.5, five times the gate area
     - 69.10 mV (sigma 20.9 mV); not kept
   * - 3
     - Direct nfet W 24 L 1
     - four of 20 samples never settled; not kept

doc/notes/05-offset-sensitivity.rst has the gate-shift sensitivities that led to attempts 2 and 3 and why they do not explain the spread.
