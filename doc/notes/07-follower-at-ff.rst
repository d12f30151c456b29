Follower error at ff and 10% of supply
======================================

At 10% of supply the C-element's pull-down runs on its complementary pfet XMPX, whose gate is on the other input, through the nfet L 6 limiter XMNS that it shares with the direct nfet XMNI. The limiter was sized to cap the 90% pull-down, where XMNI has 0.45 V of gate drive. At ff (0.55 V, 70 C, res and cap low) the level bench's follower comes down from mid-supply, slows and stops about 50 mV above an input at 10% of supply (51.28 mV in the bench), then creeps up at about 8 uV/us.

What the runs show
------------------

We held OUT with a voltage source at the input plus an error, drove INP at 10% of supply through 100 kohm and ran rotor_ota for 20 us at ff (hand-run decks, 1 ns maximum step). The table gives the current into OUT averaged over whole PD periods, positive when the core pushes OUT up, and the time by which MULBP trails MULBN at its crossing in each phase.

.. list-table::
   :header-rows: 1

   * - OUT above input
     - Current into OUT
     - MULBP late, pull-down phase
     - MULBP late, pull-up phase
   * - -20 mV
     - +2.63 nA
     - -0.15 ns
     - 2.75 ns
   * - 0 mV
     - +2.42 nA
     - 1.64 ns
     - 1.71 ns
   * - 20 mV
     - +2.36 nA
     - 4.06 ns
     - 0.12 ns
   * - 30 mV
     - +2.12 nA
     - 5.53 ns
     - -0.84 ns
   * - 40 mV
     - -4.09 nA
     - 7.15 ns
     - -1.94 ns
   * - 50 mV
     - -45.7 nA
     - 9.01 ns
     - -3.19 ns

From -20 to +30 mV the core does nothing but leak 2.4 nA into OUT, which is the output pfet's off current less the nfet's (the EN-low droop run gives the same 15.8 mV/ms on 150 pF). The time difference grows by only 0.13 ns/mV in the pull-down phase and 0.10 ns/mV in the pull-up phase, against 0.65 and 0.55 ns/mV in the same run at mid-supply. The lower path loses pulses shorter than 12.8 ns at ff (design/results/pulse_loss.md), so DN pulses carry charge only once the error passes about 35 mV. With the bench's 10 ns maximum step the threshold sits nearer 10 ns and the edge near 45 mV.

A DC run of one c_element in its pull-down phase, IN and INX at 10% of supply and MUL held at 0.25 V (the ff trip point is 0.252 V), shows why the gain is low:

.. list-table::
   :header-rows: 1

   * - Corner
     - Pull-down current
     - Limiter alone
     - G = d ln I / d INX
   * - tt
     - 15.7 nA
     - 42 nA
     - 17.5 /V
   * - ff
     - 178 nA
     - 188 nA
     - 1.1 /V

At tt the pfet sets the current and the gain is whole. At ff the pfet at 0.2 V of gate drive would carry about 320 nA, since its subthreshold current spreads far more from tt to ff than the limiter's full-drive current (4.5 times), so the limiter takes over and removes the gain. The pull-up phase at 10% is limiter-set at every corner (G of 1.4 /V at ff, 2 /V at tt), so neither phase makes a useful time difference at ff.

Cause
-----

The dead zone at ff and 10% is the lower path's pulse loss over the input stage's time difference per millivolt, about 12.8 ns over 0.13 ns/mV. The limiter shared by XMNI and XMPX caps the complementary pfet at ff and takes the differential gain with it. The output pfet's leakage only holds OUT at the upper edge of that zone, which OUT reaches from above because the bench starts the hold node at mid-supply.

Fix
---

XMPX gets its own limiter, an nfet W 0.42 L 0.75 (XMNSX) between its drain and VSS with its gate on PD, and XMNS L 6 stays with XMNI so the 90% pull-down is unchanged. Near the trip point at ff the pfet then carries 318 nA with a gain of 9.9 /V, and at tt 16.4 nA with 18.4 /V. The level bench at ff gives 18.24, 5.33 and 7.79 mV at 10%, 50% and 90% of supply, and the static error at tt falls from 3.151 to 2.989 mV. This fix is not in the landed netlist, because at tt it costs a little gain-bandwidth (10.55 against 11.1 kHz) and moves the 15 pF overshoot from 9.09% to 9.87% (doc/attempts.rst, Follower error at ff, attempt 7). It adds one device to each C-element, and its netlist is in the project's history at commit 84e7d9d.

Two other changes were tried. A stronger shared limiter (XMNS L 2) brings the ff error to 9.7 mV but also speeds the 90% pull-down, and the 90% step at 15 pF then overshoots by 33%. A wider DN pull-up stack in the decoder shortens the lower path's pulse loss and brings the ff error to 36 mV, but raises the 15 pF overshoot at mid-supply to 14%.
