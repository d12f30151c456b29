Balanced input stage: tried and not kept
========================================

The first cut pulls MUL down at mid-supply through an nfet at VDD/2 gate drive (31 pA/um at ss) and up through a pfet at the same drive (3.3 nA/um at ss), each behind its own limiter. Its two phases therefore run on different kinds of device, and their slope ratio moves by 30 to 100 over input level and corner (doc/notes/01-ramp-imbalance.rst, findings R10 and R17). A revised core was built to fix that at the cause, reviewed, and not kept, because at 10% of supply it has almost no differential gain. Its last netlists are in the project's history at commit 4c5e4c6 (blocks/), for the next attempt.

What the revision changed
-------------------------

Each phase got two differential pairs on shared tails, one direct and one folded through a current mirror, so that at every input level both phases draw their ramp from the same kind of device:

.. list-table::
   :header-rows: 1

   * - Level
     - Pull-up (PD low)
     - Pull-down (PD high)
   * - 10%
     - direct pfet pair on the TU tail
     - folded pfet pair into an nfet mirror, and a complementary pfet (source on MUL) with its own switch
   * - 50%
     - direct pfet pair on TU
     - folded pfet pair into the nfet mirror
   * - 90%
     - folded nfet pair into a pfet mirror, and a complementary nfet (source on MUL)
     - direct nfet pair on the TD tail

The pfet tails were stacks of six minimum pfets at full drive, which keep the corner spread of L 0.35 where one long pfet spreads over 300 times from ss to ff. The nfet tails were full-drive nfets W 0.42 L 2, and the folded nfet tail had an EN switch, so nothing but leakage flowed with EN low. A MIM from PD kicked the nfet mirror's gate to near its operating point at every swap. The other blocks changed too: a five-stage tapered trip chain after a sense stage of two W 1 pfets in series against an nfet W 5, a decoder whose pulses both turn on through pfet stacks, and an output stage with small devices for every pulse and large ones that join only pulses longer than about 30 ns at tt.

What it reached
---------------

DC runs of the c_element pair and c_tail with MUL held at 0.3 VDD (pull-up) and 0.7 VDD (pull-down), with +-4 mV of differential input, gave these ratios of the two phases' currents and gains G = d ln(I_P/I_N)/dvD:

.. list-table::
   :header-rows: 1

   * - Corner
     - Ratio at 10%, 50%, 90%
     - G pull-up (/V)
     - G pull-down (/V)
   * - tt
     - 2.68, 1.13, 1.09
     - 8.5, 20.1, 25.3
     - 9.8, 17.5, 20.5
   * - ss
     - 1.43, 1.28, 1.00
     - 10.6, 26.5, 25.3
     - 13.1, 25.5, 12.8

Free-running follower runs (hand-run decks, 15 pF, mid-supply) gave a loop period of 0.75 us at tt, 11 to 12 us at ss and 0.18 us at ff, against 3 us, 156 us and 0.3 us for the first cut. At tt the step bench (``signoff sim signoff/rotor_follower.toml step --corner tt``) gave 7.3 to 11.7 kHz at 150 pF, and the level bench 0.05 mV at mid-supply and 0.35 mV at 90% with 232 and 190 nW.

Why it was not kept
-------------------

The review of the revision (doc/design_review.rst, V1) found that at 10% of supply the pair whose gates sit near VSS is limited by its tail and so runs in triode. Its source node then sits a few millivolts above MUL, and the two pfets join MULP and MULN through the shared tail for the whole ramp. The DC runs above hold both MUL nodes at one voltage, so they cannot show this. In the running core the output moved by 0.3 nA per mV of input at 10% against 13 nA per mV at mid-supply (open-loop runs with OUT held by a source, tt). The level bench at tt and 10% of supply then never settled within 500 us (``signoff sim signoff/rotor_follower.toml level --corner tt`` on commit b5d88bd, whose only difference from 4c5e4c6 is the complementary pfet), so the follow_tt and power rows, both met by the first cut, gave no figure. A row once met must not be lost, so the first cut stays the product.

A pfet pair with its gates near VSS stays saturated only if its source sits at least 0.1 V above MUL, so the devices must need about 0.35 V of VSG for the tail current at tt. At mid-supply the same pair has at most 0.2 V of VSG. One pair cannot do both at 0.5 V, and a second, strong pair for mid-supply runs in triode at 10% and joins the MUL nodes in the same way. The next attempt has to take the 10% current off a shared source node, or give that level its own saturated devices whose tail is isolated from the mid-supply pair.

Design runs on the revision
---------------------------

The design runs were rewritten for the revision's ports and run once at tt, ss and ff on its netlists (fingerprint 509fbfcd0acb, the state of commit b5d88bd). They are not kept in design/, because they follow ports that the landed core does not have; the scripts and decks are in the project's history at commit 4fbe17c. Their figures confirm the review:

.. list-table::
   :header-rows: 1

   * - Run
     - tt
     - ss
     - ff
     - Target
   * - Phase ratio at 10%, 50%, 90% (free-running core)
     - 1.63, 1.48, 1.18
     - 1.59, 1.05, 1.12
     - 1.35, 1.35, 1.04
     - at most 1.5
   * - G at 10% up/down, at 50%, at 90% (/V, from +-4 mV runs)
     - 1.5/0.9, 11.4/11.9, 15.4/11.6
     - 8.5/5.1, 17.7/19.1, 16.4/13.7
     - 0.16/0.17, 6.2/2.7, 8.9/7.1
     - at least 15
   * - Trip chain delay against t_D/3
     - 81 to 114 ns against 24 to 32 ns
     - 1.3 to 2.0 us against 251 to 307 ns
     - 13 to 17 ns against 7.4 to 7.9 ns
     - chain at most t_D/3
   * - t_D, PD rising and falling
     - 71, 96 ns
     - 753, 921 ns
     - 22, 24 ns
     -
   * - Q_max = I_max x w
     - 78 fC
     - 72 fC
     - 170 fC
     - at most 6 fC
   * - Kickback shift, 100 kohm against 1 ohm
     - +0.037 mV
     - +0.007 mV
     - -0.52 mV
     - below 0.3 mV

The MUL slope at ss (57 to 126 mV/us) met its floor, and the carried fraction stayed within 0.2 in 17 of 18 cases (the exception is ff at 10% in a pull-up phase, where the gain is 0.16 /V). The widest pulse loss is in the pull-down phase (17.5 ns at tt, 178 ns at ss), so the two-speed output stage did not bring Q_max down once the decoder's own loss is counted.
