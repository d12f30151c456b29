Input stage of the second revision: three candidates and the one kept
====================================================================

The first cut's ramps ran on input devices at about VDD/2 gate drive, whose current moves 300 to 730 times from ss to ff, while the rest of the loop runs at full drive (finding R20). We built three input stages that only steer or modulate full-drive tail currents, each into its own copy of rotor_ota, and judged them with the running core's open-loop transfer (``make -C design transfer``, design/transfer.py). Each candidate also changed other blocks where its designer needed to, and none of them reworked the decoder and output stage for the minimum packet of R29.

The candidates were:

- **body**: body-driven pairs. A pfet pair with its gates at VSS and each input on its own n-well for the pull-up, an nfet pair with its gates at VDD and each input on its own p-well in deep n-well for the pull-down, both on PD- and EN-switched tails of short devices. It also moved the trip chain, the t_D element and the output stage onto short devices (doc/notes/12-candidate-body.rst).
- **boost**: a boosted input rail. A doubler clocked by PD makes VB of about 2 VDD, one pfet pair a phase runs on tails from VB with their gates at VDD, and the pull-down is folded through switched nfet mirrors (doc/notes/13-candidate-boost.rst).
- **split**: gate-driven pairs with a per-level split. Narrow pfet pairs for 10% of supply, nfet pairs for 90% and a pseudo-differential helper for mid-supply, all on full-drive tails (doc/notes/14-candidate-split.rst).

Judge tables
------------

Each table is the candidate's own run at tt, ss and ff, kept as design/results/transfer_body.md, transfer_boost.md and transfer_split.md with its netlist fingerprint. The first cut's run is design/results/transfer_first_cut.md. gm is the worse sign of vD, the dead zone is the larger edge from the offset, and the headroom is the smallest V_S - V_D of any pair device.

.. list-table:: Targets met, of the nine that the transfer run judges
   :header-rows: 1

   * - Target
     - first cut
     - body
     - boost
     - split
   * - gm at ss at least 2.8 uS
     - no (0.15 to 0.60 uS)
     - no (0.23 to 0.75 uS)
     - no (0.35 to 0.59 uS)
     - no (-0.18 to 2.2 uS)
   * - gm x T0 at most 24 pF
     - no (up to 301 pF)
     - no (30 pF at ss 50%)
     - no (36.7 pF at ss 90%)
     - no (up to 198 pF)
   * - T0 at ss at most 7 us
     - no (90 to 282 us)
     - no (17.1 to 18.3 us)
     - no (16.2 to 21.8 us)
     - no (14.9 to 22.2 us)
   * - dead zone at most 1 mV
     - no (up to 14.5 mV, none found at ff 10%)
     - no (2.4 to 14.3 mV, none found at ff 10% and 50%)
     - no (1.4 to 10.4 mV)
     - no (up to 12.7 mV)
   * - rho at most 1.5, slower phase 2Q/vD at most 24 pF
     - no
     - no (rho up to 4.7)
     - no (rho 1.0 to 1.6, 2Q/vD up to 47.5 pF)
     - no (2Q/vD up to 426 pF)
   * - V_S - V_D at least 70 mV at ss and ff, 10% and 90%
     - no
     - no (7 to 27 mV)
     - no (-45 to 187 mV)
     - no (-17.7 to 95 mV)
   * - INP current at most 3 nA at ff
     - yes
     - yes (0.76 nA running, 1.7 pA with EN low)
     - no (8 to 11 nA running)
     - yes
   * - f0 at ff at most 20 MHz
     - yes
     - yes (4.4 to 4.6 MHz)
     - yes
     - yes
   * - supply current at tt at most 300 nA
     - yes (77 nA)
     - yes (152 nA)
     - no (412 to 485 nA)
     - no (336 to 469 nA)
   * - met
     - 3
     - 3
     - 1
     - 2

.. list-table:: Kept candidate (body) per corner and level
   :header-rows: 1

   * - Corner, level
     - T0
     - gm+ / gm- (uS)
     - gm x T0 (pF)
     - rho
     - Dead zone (mV)
     - Headroom (mV)
     - Supply
   * - tt 10%
     - 1.26 us
     - 2.47 / 1.61
     - 3.1
     - 1.53
     - 0 to 14.3
     - 15.8
     - 144 nA
   * - tt 50%
     - 1.19 us
     - 4.05 / 11.3
     - 13.5
     - 4.71
     - 0 to 8.2
     - 36.2
     - 152 nA
   * - tt 90%
     - 1.21 us
     - 1.97 / 13.4
     - 16.2
     - 2.47
     - 0 to 6.4
     - 62.1
     - 150 nA
   * - ss 10%
     - 17.6 us
     - 0.75 / 1.06
     - 18.7
     - 1.07
     - -1.2 to 5.3
     - 21.3
     - 8.5 nA
   * - ss 50%
     - 17.1 us
     - 0.65 / 1.75
     - 30.0
     - 1.55
     - 0 to 6.3
     - 14.8
     - 8.9 nA
   * - ss 90%
     - 18.3 us
     - 0.23 / 1.26
     - 23.0
     - 2.21
     - -3.4 to 2.4
     - 7.3
     - 8.1 nA
   * - ff 10%
     - 227 ns
     - 0.64 / 0.08
     - 0.15
     - none
     - none found
     - 9.0
     - 2.17 uA
   * - ff 50%
     - 219 ns
     - 1.27 / 0.20
     - 0.28
     - 2.03
     - none found
     - 17.7
     - 2.18 uA
   * - ff 90%
     - 219 ns
     - 0.90 / 3.41
     - 0.75
     - 1.33
     - 0 (offset -8.7 mV)
     - 26.7
     - 2.15 uA

The other two candidates' rows are in their notes and result files.

Why body is kept
----------------

body and the first cut meet the same three targets, and body is the only candidate that meets them under the second revision's rule. It also keeps the rows that the first cut met at tt: the level bench on its schematic gives a follower error of 5.94, 1.77 and 1.48 mV and a power of 74 to 77 nW at 10, 50 and 90% of supply (``signoff sim signoff/rotor_follower.toml level --corner tt``, run on its branch). Its ss period is ten times shorter than the first cut's (17 to 18 us against 90 to 282 us), its ss gm x T0 is 18 to 30 pF against 64 to 301 pF, and its wells stay reverse-biased, so the INP current at ff is at most 0.76 nA. boost draws 412 to 485 nA at tt, has no start from VB preset to VDD at ss (R27), and loads INP with 8 to 11 nA at ff. split draws 336 to 469 nA at tt, and its 10% pairs run in triode at ff (R25).

The losing netlists are not in blocks/. They are in the project's history on the merged branches, at commits 42c1543 (boost) and b813879 (split), and the body candidate as judged is at fdbe123.

What none of them reached
-------------------------

Every candidate misses T0 at ss, gm at ss and the dead zone. The candidates' notes agree on the two causes:

- The trip chain lets MUL run far past the trip point before MULB answers, so at ss the swing and the period grow (17 to 22 us in all three). A first stage precharged by PD for each direction (R15) is the next step.
- The decoder and output stage lose short pulses, which leaves dead zones of several millivolts at tt and ff. A decoder that passes every pulse as a minimum packet (R29) is the next step.

These are the open items of the rebuild, and the rows they touch stay in signoff/pending with their figures.
