Balanced input stage, phase kick and two-speed output
=====================================================

The first cut pulled MUL down at mid-supply through an nfet at VDD/2 gate drive (31 pA/um at ss) and up through a pfet at the same drive (3.3 nA/um at ss), each behind its own limiter. The two phases then ran on different kinds of device, so their slope ratio moved by a factor of 30 to 100 over input level and corner, and a limiter in series with one input device took the gain away wherever it was in control (doc/notes/01-ramp-imbalance.rst, findings R10 and R17). The revision keeps the C-element, trip inverter, decoder, MCswap and output stage blocks but changes what each phase draws its ramp current from.

Input stage
-----------

Each phase now has two differential pairs on shared tails, one direct and one folded, so that at every input level both phases run on the same kind of device:

.. list-table::
   :header-rows: 1

   * - Level
     - Pull-up (PD low)
     - Pull-down (PD high)
   * - 10%
     - direct pfet pair (gate IN) on the TU tail
     - folded pfet pair (gate INX) into an nfet mirror, with the complementary pfet (source on MUL) for gain
   * - 50%
     - direct pfet pair on TU
     - folded pfet pair into the nfet mirror
   * - 90%
     - folded nfet pair (gate INX) into a pfet mirror, with the complementary nfet (source on MUL) for gain
     - direct nfet pair (gate IN) on the TD tail

The tails live in c_tail. The two pfet tails (TU for the direct pfets, FP for the folded pfets) are stacks of six minimum pfets at full drive; a stack of short pfets keeps the corner spread of L 0.35, where a single long pfet would spread over 300 times from ss to ff. The two nfet tails (TD for the direct nfets, FN for the folded nfets) are one full-drive nfet W 0.42 L 2 each, and FN also has an EN switch, so that nothing but leakage flows with EN low. Idle folded tails are parked at the far rail, which keeps their mirrors off. The direct pairs instead get a switch per side between the shared tail and the input device: a parked direct tail turned the idle pfet pair at 10% into a pull-down from MUL to VSS with the wrong sign, and a floating shared tail joined MULP and MULN through two fully-on pfets.

The mirror gates (DU for the pfet mirror, DD for the nfet mirror) idle at their rail and would take microseconds to slew to their operating point at ss. A MIM from PD onto each mirror gate kicks it most of the way there at every swap.

A third MIM from PD onto each MUL moves MUL by about a tenth of VDD at every swap. The pull-up then runs below the trip point and the pull-down above it, which gives the complementary devices their drive early in each ramp, and the trip inverter's sense stage crosses its trip point quickly, so that its crowbar current is short. A mismatch of the two kick capacitors moves the crossing late in one phase and early in the other, so it cancels over a period.

DC runs of the c_element pair and c_tail with MUL held (0.3 VDD in the pull-up and 0.7 VDD in the pull-down, +-4 mV differential) give the following figures; the currents are per side and G is d ln(I_P/I_N)/dvD.

.. list-table::
   :header-rows: 1

   * - Corner
     - Level
     - Pull-up (nA)
     - Pull-down (nA)
     - Ratio
     - G pull-up (/V)
     - G pull-down (/V)
   * - tt
     - 10%, 50%, 90%
     - 72.9, 59.6, 57.8
     - 106, 57.1, 51.1
     - 1.46, 1.04, 1.13
     - 8.5, 20.1, 25.3
     - 0.8, 17.7, 12.6
   * - ss
     - 10%, 50%, 90%
     - 4.54, 3.13, 4.6
     - 9.0, 2.45, 4.59
     - 1.98, 1.28, 1.00
     - 10.6, 26.5, 25.3
     - 5.1, 25.5, 12.8
   * - ff
     - 10%, 50%, 90%
     - 323, 352, 406
     - 430, 414, 302
     - 1.33, 1.17, 1.35
     - 5.8, 14.8, 19.8
     - 0.2, 3.8, 12.8

The ratio of the two phases stays within 2 at every level and corner, against 30 to 100 in the first cut. The pull-down at 10% has almost no gain: every device that carries it is in triode, because the nfet mirror's diode sits near 0.35 V and the folded pfets' source can't rise above the tail's drop from VDD. At 10% the loop therefore corrects in the pull-up phase alone.

Output stage and decoder
------------------------

A small pfet (W 0.42 L 0.5) and a small nfet (W 2 L 0.5) take every decoder pulse, so the smallest charge packet onto OUT is about 1 fC at tt. The large devices (pfet W 3 L 0.5, nfet W 8 L 0.5) are turned on through a falling edge on a weak nfet L 4, so they join only pulses longer than about 30 ns at tt and carry the slew and the gain-bandwidth. Both pulse paths of the decoder turn on through a pfet stack (nor gates), the fast edge at this supply, and each MULB drives one complement so both see the same load.

Timing
------

The trip chain has a five-stage taper after a sense stage of two W 1 pfets in series against an nfet W 5. Free-running follower runs at 15 pF and mid-supply (hand-run decks, one period read after 20 us) split the period as follows:

.. list-table::
   :header-rows: 1

   * - Corner
     - Pull-up ramp
     - Chain
     - t_D
     - Pull-down ramp
     - Chain
     - t_D
     - Period
   * - tt
     - 0.29 us
     - 0.08 us
     - 0.06 us
     - 0.14 us
     - 0.11 us
     - 0.08 us
     - 0.79 us
   * - ss
     - 4.7 us
     - 1.7 us
     - 0.6 us
     - 3.1 us
     - 2.0 us
     - 0.8 us
     - 13.2 us
   * - ff
     - 0.06 us
     - 0.02 us
     - 0.02 us
     - 0.04 us
     - 0.02 us
     - 0.02 us
     - 0.18 us

At ss the chain alone is 1.7 to 2 us, because the sense stage carries about 0.5 nA near its trip point, and the MUL overshoot during chain plus t_D lengthens each ramp. The ss period of 13 us is twice what a ten-period window of the benches can hold, so the ss rows stay open (doc/attempts.rst).
