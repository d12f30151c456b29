Candidate (c): gate-driven pairs with a per-level split
======================================================

This candidate gives each input level its own saturated pair and fills mid-supply with a pseudo-differential helper. It is built on the balanced revision's loop (trip chain, MCswap driver, decoder and two-speed output stage from commit 4c5e4c6), and only the input stage (c_element and c_tail) is new. It runs at all three corners and levels, but it misses most of the judge's targets, and the misses come from the input stage's physics rather than from its sizes. We do not recommend it as the next core.

The circuit
-----------

Each C-element has four paths onto MUL, and every tail and limiter is a full-drive device gated by PD (or PDB) and by EN.

.. list-table::
   :header-rows: 1

   * - Level
     - Pull-up (PD low)
     - Pull-down (PD high)
   * - 10%
     - pfet pair W 0.42 L 1 on the TU tail (EN switch, then 11 minimum pfets)
     - folded pfet pair W 0.42 L 0.5 on the FP tail (12 minimum pfets) into an nfet mirror, diode W 20 and output W 12
   * - 50%
     - helper pfet W 4 L 0.35 on its own limiter (EN switch, then 11 minimum pfets)
     - helper pfet W 4 L 0.35 on its own limiter (14 minimum pfets) into the same nfet mirror
   * - 90%
     - folded nfet pair W 0.42 L 0.5 on the FN tail (nfet W 0.84 L 2 and an EN switch) into a 1:1 pfet mirror of two-high W 1 stacks
     - nfet pair W 1 L 0.5 on the TD tail (nfet W 0.42 L 2 and an EN switch)

Each pair keeps the revision's per-element switch between its devices and the shared tail, so an idle pair cannot join MULP and MULN. The complementary devices with their source on MUL are gone, since their current is set by their own gate drive. A MIM of 7 x 7 um (about 100 fF) on each MUL holds the run-on swing during the chain and t_D to about 0.2 V at tt. Without it MUL ran from 0.14 V to above VDD and every pair lost its headroom. Two small MIM kicks (2 x 2 um) from PD set the mirror gates near their operating points at the start of each phase.

Judge run
---------

``cd design && TRANSFER_AS=split CORNERS=main DESIGN_JOBS=2 python3 transfer.py`` wrote design/results/transfer_split.md for the netlists committed with this note (fingerprint 879dc2ef84c0). The main figures are below. gm is given as gm+ / gm-, and headroom is the smallest V_S - V_D of any pair in either phase.

.. list-table::
   :header-rows: 1

   * - Corner, level
     - T0
     - gm (uS)
     - gm x T0 (pF)
     - rho
     - Dead zone (mV)
     - Headroom (mV)
     - Supply
   * - tt 10%
     - 0.92 us
     - 2.49 / 2.24
     - 2.3
     - 1.22
     - -0.7 to 7.3
     - 70 (pfet)
     - 469 nA
   * - tt 50%
     - 1.18 us
     - 6.92 / 4.26
     - 8.2
     - 1.14
     - -0.5 to 5.8
     - 139
     - 346 nA
   * - tt 90%
     - 1.15 us
     - 21.0 / 62.3
     - 71.8
     - 1.32
     - -6.3 to 3.4
     - 69 (nfet)
     - 336 nA
   * - ss 10%
     - 14.9 us
     - -0.18 / 0.31
     - 4.7
     - no figure
     - no figure
     - 95 (pfet)
     - 23 nA
   * - ss 50%
     - 22.2 us
     - 2.18 / 6.27
     - 139
     - 1.00
     - -1.9 to 0
     - 112
     - 13 nA
   * - ss 90%
     - 17.0 us
     - 1.31 / 11.7
     - 198
     - 1.47
     - -1.2 to 0
     - 48 (idle pfet pair)
     - 18 nA
   * - ff 10%
     - 197 ns
     - 4.11 / 2.37
     - 0.81
     - no figure
     - offset beyond 10 mV
     - -18 (pfet)
     - 4.87 uA
   * - ff 50%
     - 227 ns
     - 11.0 / 14.7
     - 3.3
     - 1.45
     - 0 to 12.7
     - 8 (pfet)
     - 4.54 uA
   * - ff 90%
     - 218 ns
     - 14.7 / 51.4
     - 11.2
     - 1.60
     - -0.1 to 7.4
     - 69 (pfet)
     - 4.53 uA

Two targets are met: the INP current at ff (under 0.04 nA running and with EN low) and f0 at ff (4.4 to 5.1 MHz). All of the others are missed. At ss and 10% the output current does not grow steadily with vD (1.7 nA at +5 mV against 8.8 nA at +2 mV), so gm+ comes out negative and the run gives no offset, dead zone or rho there. Earlier runs of the same point were as ragged, and one of them happened to give 0.70 / 0.36 uS.

What fails and why
------------------

**10% at ff.** The pfet pair runs in triode (V_S - MUL of -18 mV) and the folded pfet pair has 10 mV. A pfet at VDD/2 drive moves 730 times from ss to ff, and its tail only 37 times, so a pair that holds 70 mV at ss (95 mV here) needs far less VSG at ff. At ff the trip region also moves up (MUL runs from about 0.3 to 0.45 V). Making the pair L 2 gave -12 mV at ff and still 103 mV at ss, so no single length closes both corners. The loop has no gain left at ff and 10%, and a fixed 29 nA, most likely the output pfets' off-leakage, sets the output current at every vD. This is R25, and it holds for the direct pair as well as the folded one.

**The helper's share.** At ss and mid-supply every pfet runs on its own VDD/2 drive (3.3 nA/um), so the helpers and both pairs are gate-limited there and the phases take 6 to 10 us. At tt and ff the helpers reach their limiters and give no gain, and the pairs carry it. T0 at ss is therefore 14 to 21 us against 7 us, while t_D there is only 0.82 to 0.90 us. A wider helper speeds ss only by removing more gain at tt.

**Dead zone.** The transfer bends upward (tt at 50% gives 18 nA at +5 mV and 63 nA at +10 mV), so the fitted gm is set by the +10 mV steps and the band below half of it reaches 5.8 to 7.3 mV at tt and 12.7 mV at ff. Two parts of the revision's loop, which this candidate keeps, bend it: the decoder loses short pulses, and the output stage's large devices join only pulses longer than their own gate delay. This candidate's input stage does not touch either. It needs the minimum-packet decoder of R29 and an output stage whose packet does not grow with the pulse width.

**gm x T0 at 90%.** The output stage is lopsided at 90%, where MNO has its full VDS and MPO 50 mV of VSD (62.6 against 21.1 uS at tt). The slower phase's 2Q/vD is 134 pF at tt and 442 pF at ss.

**Power at tt.** The supply current is 336 to 469 nA. A run with every block on its own supply source (tt, 10%, 2 to 12 us, with the folded pair at L 0.35 and 481 nA in all) gave 146 nA in the MCswap driver, 128 nA in the two trip inverters, 122 nA in the two C-elements, 55 nA in the tails and 25 nA in the decoder. The sense stage of each trip inverter conducts while MUL crosses its trip region, and the MCswap driver's latch and PD buffer switch the PD load every phase. Tying the inner devices of every limiter stack at VSS, so that PD loads only the switches, saved 7 nA and cost about 40 mV of the folded pair's headroom at 10%, so it was not kept.

Sizing history
--------------

The first build kept the revision's widths (direct pfet pair W 4, folded pairs W 10 and W 20). At tt its folded pairs ran in reverse (-11 to -17 mV), and the 10% pair had 2 mV of headroom. Each pair was then made narrow (W 0.42) so that it needs a large gate drive for its tail. The nfet mirror diode was widened to W 20 to keep DD below FP. The mirror ratios were set near 1:1 (from 1:5), which brought rho at tt and mid-supply from 3.1 to 1.4. The folded pair was moved from L 1 to L 0.35 (L 1 ran in reverse at ff and starved ss) and finally to L 0.5, which holds 84 mV at tt and 124 mV at ss and 10%, against 31 and 61 mV at L 0.35. A FP tail parked at VSS in the idle phase started every pull-down with the folded pair reversed, so the parking device was removed. Together with widening the helpers from W 1 to W 4, that raised the folded pair's headroom at tt and mid-supply from -88 to +117 mV.

Level bench
-----------

``signoff sim signoff/rotor_follower.toml level --corner tt --samples 0 --out build/sim_level`` on the netlists of commit 2b43072 (the folded pair at L 0.35, otherwise as above) met the power, follow_tt and follow rows at tt:

.. list-table::
   :header-rows: 1

   * - Level
     - error_mv
     - power_nw
   * - 10%
     - 0.619
     - 242.2
   * - 50%
     - 0.455
     - 183.4
   * - 90%
     - 0.132
     - 170.9

The power row (300 nW) is met while the judge's supply target (300 nA, which is 150 nW) is not.

What is left
------------

- The 10% pull-down and pull-up at ff need another path. A pair that keeps 70 mV at ff needs either a tail that spreads like the pair (which breaks the tracking of t_D) or a MUL window that follows the pair's own VSG over corners.
- The trip chain and the MCswap driver are unchanged from the revision. Their share of the supply current and the ss period both come before any further tuning of the input stage.
- A decoder that passes every pulse as a minimum packet is needed before the dead zone can be judged.
- Offset, the signoff benches and the crossings were not run on this candidate.
