Trip chain on precharged detectors
==================================

We replaced the trip inverter with a first stage precharged by PD for each direction (R15), so that MULB answers while MUL is still inside the body pairs' window. The chain brings the ss period from 17 to 18 us down to 5.6 to 6.0 us and keeps MUL between 0.18 and 0.27 V at ss, but the two detectors answer in the wrong order at tt and ff, so the loop loses its gain there and the level bench at tt fails. The chain is therefore not in blocks/. Its netlist is at commit e9852ca, and its judge run is design/results/transfer_trip.md (fingerprint 99aff14d34cb). blocks/ holds the kept core again.

The circuit
-----------

Each side has one detector per direction and a set-reset latch that drives MULB. The block gets EN and PD as new ports (``trip_inverter VDD VSS EN PD A Y``) and rotor_ota wires them.

.. list-table::
   :header-rows: 1

   * - Devices
     - Size
     - Why
   * - Rising detector: precharge pfet on XU (gate PDB), evaluate nfet (gate PDB)
     - pfet W 0.42 L 1, nfet W 0.42 L 0.5
     - XU is precharged high in the pull-down and released in the pull-up, so its falling edge has no pfet to fight. L 1 keeps the precharge pfet's ff leakage below the sense current
   * - Rising sense nfet, p-well tied to MUL
     - W 4 L 0.5
     - An LVT nfet at 0.2 V gate drive carries 15 pA/um at ss (0.45 V, 0 C). With the body on MUL it carries about ten times more, which moves the rising answer from 0.28 to 0.24 V at ss
   * - EN switch under the sense nfet
     - nfet W 1 L 0.5
     - The pairs park MUL near VDD with EN low, which forward-biases the body-tied nfet's source junction. The switch lets the source float
   * - Falling detector: reset nfet on XD (gate PDB), enable pfet (gate PDB), sense pfet on MUL
     - nfet W 0.42 L 0.5, two pfets W 0.42 L 0.35
     - XD is reset low in the pull-up and charged by the sense pfet alone in the pull-down. A single short pfet puts the falling answer near 0.21 V at ss
   * - SB, precharged high while PD is low
     - pfet W 0.42 L 0.35, nfet W 1 L 0.5
     - The nfet that reads XD has no pfet to fight, so XD needs about 0.3 V instead of 0.43 V
   * - Latch Z = nand(XU, Y), Y = nand(SB, Z)
     - pfets W 0.42 L 0.35 (XU) and W 0.84 L 0.35 (SB), hold pfets W 0.42 L 1, nfets W 1 and W 4
     - XU low clears Y, SB low sets it, and Y holds across both PD edges. The hold pfets only keep a level, so they are long to keep the ff leakage at the old chain's

Alone on a MUL ramp (one side, 10 fF on MULB, a scratch deck at 35 mV/us at ss, 0.4 V/us at tt and 2.5 V/us at ff) the chain answers at these MUL levels:

.. list-table::
   :header-rows: 1

   * - Corner
     - Rising MUL (V)
     - Falling MUL (V)
   * - ss
     - 0.273
     - 0.225
   * - tt
     - 0.297
     - 0.342
   * - ff
     - 0.303
     - 0.374

This table shows the fault. The rising detector is referenced to VSS (nfet, gate on MUL), so its level moves 30 mV from ss to ff. The falling detector is referenced to VDD (pfet, source at VDD, gate on MUL), so its level follows VDD from 0.45 to 0.55 V and moves 150 mV. The two levels cross between ss and tt. Above that point each phase's detector is already past its level when the phase starts, so the ramp time collapses and both MULB answer at once, whatever vD is.

Judge run
---------

``cd design && TRANSFER_AS=trip CORNERS=main DESIGN_JOBS=2 python3 transfer.py`` on the netlists of e9852ca, against the kept core's run (design/results/transfer_body.md). That file's fingerprint (6ccba76525fc) differs from today's blocks/ (887541bf96df) only by the unused c_element.spice removed since. gm is the smaller sign, the dead zone is the larger edge from the offset, and the headroom is the smallest V_S - V_D of any pair device.

.. list-table::
   :header-rows: 1

   * - Corner, level
     - T0, kept / chain
     - gm (uS), kept / chain
     - gm x T0 (pF), kept / chain
     - Dead zone (mV), kept / chain
     - Headroom (mV), kept / chain
     - Supply, kept / chain
   * - tt 10%
     - 1.26 us / 306 ns
     - 1.61 / 0.035
     - 3.1 / 0.02
     - 14.3 / none found
     - 15.8 / 2.3
     - 144 / 436 nA
   * - tt 50%
     - 1.19 us / 299 ns
     - 4.05 / 0.059
     - 13.5 / 0.04
     - 8.2 / none found
     - 36.2 / 7.4
     - 152 / 449 nA
   * - tt 90%
     - 1.21 us / 301 ns
     - 1.97 / 0.039
     - 16.2 / 0.04
     - 6.4 / none found
     - 62.1 / 20.4
     - 150 / 446 nA
   * - ss 10%
     - 17.6 / 5.64 us
     - 0.75 / 1.36
     - 18.7 / 10.2
     - 5.3 / 5.4
     - 21.3 / 10.0
     - 8.5 / 20.3 nA
   * - ss 50%
     - 17.1 / 5.85 us
     - 0.65 / 3.02
     - 30.0 / 37.8
     - 6.3 / 1.55
     - 14.8 / 35.3
     - 8.9 / 20.0 nA
   * - ss 90%
     - 18.3 / 5.98 us
     - 0.23 / 1.58
     - 23.0 / 45.3
     - 3.4 / 2.1
     - 7.3 / 21.6
     - 8.1 / 19.3 nA
   * - ff 10%
     - 227 / 60.8 ns
     - 0.08 / about 0
     - 0.15 / about 0
     - none found / none found
     - 9.0 / 2.9
     - 2.17 / 4.08 uA
   * - ff 50%
     - 219 / 61.5 ns
     - 0.20 / about 0
     - 0.28 / about 0
     - none found / none found
     - 17.7 / 7.7
     - 2.18 / 4.05 uA
   * - ff 90%
     - 219 / 62.9 ns
     - 0.90 / about 0
     - 0.75 / about 0
     - 0 / none found
     - 26.7 / 11.7
     - 2.15 / 3.98 uA

The chain meets T0 at ss (5.6 to 6.0 us against 7 us), the INP current at ff (1.66 nA at most running) and f0 at ff (16.4 MHz at most). At ss it also lifts gm to 1.4 to 3.0 uS and brings the ss dead zone down to 1.6 to 5.4 mV. It loses the gain at tt (0.04 to 0.13 uS) and at ff (below 0.01 uS), where the output current keeps one sign over the whole staircase. The supply at tt grows to 436 to 449 nA, and the headroom at tt and ff drops, since MUL now sits higher there (0.29 to 0.33 V at tt).

The level bench at tt on this chain (``signoff sim -j 2 signoff/rotor_follower.toml level --corner tt --samples 0 --out build/sim_level``) gives an error of 177.5 mV at 10% and 2.85 mV at 50%, and at 90% the output does not settle in 500 us. The kept core, restored in blocks/ by this change, gives 5.94, 1.77 and 1.48 mV at 74 to 77 nW on the same bench (``--out build/sim_level_final``), so the chain is withdrawn.

Supply at tt
------------

With the supply of each block taken separately in a free run at tt, 50% of supply, the chain's core draws 156 nA in the trip inverters, 120 nA in the MCswap driver, 48 nA in the input stage and 35 nA in the decoder at a 0.37 us period. The kept core draws 44, 39, 52 and 14 nA at 1.19 us. The charge per period is about the same (roughly 115 fC outside the input stage), so the supply follows the loop frequency. For 300 nA at tt the tt period must stay at or above about 0.45 us, and with T0 at ss at most 7 us the ratio of the ss and tt periods must stay under about 15. The kept core's ratio is 14.4, and every variant of this chain gave 16 to 23.

Failures met
------------

Each entry is a variant run on the free-running core at 50% of supply before the judge run.

* A rising detector on an nfet with a grounded body answered at 0.28 V at ss, where the kept chain answers at 0.31 V. Its internal node shared charge with XU at the start of each pull-up and pulled XU from VDD to 0.26 V at ss, which looked like an early answer. Tying the p-well to MUL brought the answer down to 0.24 V.
* A cascode on the sense nfet's drain (gate at VDD, to keep the wide drain off XU) made the rising answer later, 0.33 V at ss.
* A falling detector on an nfet with its source on MUL and its gate and p-well on PD: the channel charge coupled from PD's rising edge lifted XD to 0.51 to 0.54 V, over VDD, and the pull-down waited 2 to 3 us for it to bleed away. Delaying the precharge's release by two gates did not help. With its gate and p-well at VDD and a pfet switch, the answer levels tracked better (gap between rising and falling answers of 59 mV at ss, 6 mV at tt), but still crossed at ff (-12 to -14 mV). An nfet switch there has only VDD - MUL of drive and did not pass the current at ss.
* Moving each sense device next to its output node removed the charge sharing and gave honest answers, but then the falling detector's pfet switch, whose source sits at MUL, starved it at ss (falling answer 0.06 V, period 16 us).
* A weaker falling pfet moves the falling answer at ss much further than at tt. At L 0.42 the ss period rose to 8.9 us and the tt gap became +10 mV, but ff stayed at -14 mV, and the level bench at tt gave 61.3 mV at 10% (2.07 and 5.84 mV at 50 and 90%, 177 to 182 nW).
* A MIM from PD to each MUL (W 1.2 to 1.8 um), meant to add a hysteresis that scales with VDD, did not reorder the answers at tt. At W 3 to 4 um the kick set the swing instead (MUL from 0.21 to 0.34 V at tt) and MULB answered a fixed 0.1 us after each PD edge.
* A larger t_D MIM (2.8 and 3.6 um square against 2 um) lengthened the ss period by 0.8 to 2 us and the tt period by 13 to 27%. By hand the MIM charges in about 4 ns at tt and 40 ns at ss, so t_D is mostly set by the MCswap driver's gates and the PD edge.
* With EN low at ff the latch's short pfets leaked about 190 nA more than the old chain into a low Y or Z. The hold pfets at L 1 bring the whole core back to 1.655 uA, against 1.665 uA for the kept core.

What it needs
-------------

Both detectors must be referenced to the same rail, or the hysteresis between them must grow with VDD by about 100 mV from ss to ff, so that the rising answer stays above the falling one at every corner. A rising detector referenced to VDD would keep the trip levels in step with SP, which also follows the supply. Once the order holds everywhere, the ss period, gm x T0 and the supply at tt are set by t_D and the gap, and can be traded against each other as above.
