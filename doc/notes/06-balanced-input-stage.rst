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
