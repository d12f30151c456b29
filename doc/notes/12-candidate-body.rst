Candidate (a): body-driven input pairs
======================================

The two C-elements are replaced by one block, ``body_pair``, which holds both phases' input pairs. In the pull-up (PD low) a pfet pair with its gates at VSS steers a full-drive pfet tail onto MULP and MULN, and each input sits on its own n-well, so the input moves the current only through the body. In the pull-down (PD high) an nfet pair with its gates at VDD does the same from an nfet tail, each input on its own p-well in a shared deep n-well. Every tail device has its gate at a rail and is switched by PD and by EN, so nothing conducts outside its own phase and only leakage flows with EN low.

A higher INP raises the pfet's threshold and lowers the nfet's, so MULN wins the pull-up and MULP wins the pull-down, as with the first cut's gate-driven devices. The decoder and the sign of the loop are unchanged.

Circuit and sizes
-----------------

.. list-table::
   :header-rows: 1

   * - Devices
     - Size
     - Why
   * - Pull-up tail XMTP1 to XMTP5, XMTPE (EN switch)
     - six pfets W 0.42 L 0.35 in series
     - Full drive with the corner spread of L 0.35 (about 60 from ss to ff here), at about 4 to 14 nA per side at ss
   * - Pull-up pair XMPP, XMPN
     - pfet W 4 L 2, bodies INP and INN
     - Weak enough that the shared source SP sits near 0.33 to 0.4 V at ss, which leaves the tail some drop and the pair its V_SD at the trip point
   * - Pull-up switches XMCP, XMCN
     - pfet W 16 L 0.35, gate ENB, body tied to its own source
     - Open with EN low, so the pair's drains can be parked at VSS. The own well removes the body effect that made a W 4 switch drop 0.1 V
   * - Pull-down pair XMNP, XMNN
     - nfet W 0.42 L 2.5, bodies INP and INN
     - Weak, so SN stays 70 mV or more below MUL at the trip point at 90% of supply, and the source junctions are small
   * - Pull-down tail XMTN, XMTNE (EN switch)
     - two nfets W 0.6 L 1 in series
     - Matches the pull-up current within 1.4 times at mid-supply at each corner (DC, MUL held at the trip point)
   * - Ramp capacitors XCMP, XCMN
     - MIM 6 um by 6 um
     - Slows MUL against the trip chain
   * - Parks with EN low
     - nfets W 0.42 L 0.5 on SP and the pfet drains, pfets W 0.42 L 1 on SN and MUL
     - Every node of a pfet pair goes to VSS and every node of an nfet pair to VDD, so no junction of a body-driven device is forward biased
   * - Well junctions
     - diodes on INP and INN (n-well to substrate, p-well to deep n-well), and on the switch wells
     - Not in the MOSFET models. See below for the model cards

The input stage's DC figures with both MUL nodes held at the first cut's trip point (0.172, 0.227 and 0.257 V at ss, tt and ff) show what the pairs can do. This is a sizing aid only, since it can't show the coupling through a shared source.

.. list-table::
   :header-rows: 1

   * - Corner
     - G pull-up (/V)
     - G pull-down (/V)
     - I per side, up / down (nA)
     - V_SD pfet, V_DS nfet (mV)
   * - tt
     - 4.9 to 5.4
     - 4.5 to 5.5
     - 53 to 71 / 36 to 50
     - 100 to 170, 120 to 180
   * - ss
     - 6.6 to 7.5
     - 5.8 to 7.2
     - 3.3 to 4.6 / 3.7 to 5.0
     - 100 to 180, 80 to 140
   * - ff
     - 2.4 to 3.0
     - 3.2 to 3.5
     - 230 to 270 / 170 to 240
     - 50 to 100, 130 to 190

The gain per element agrees with the plan's figures for a body-driven pfet (5.4, 7.6 and 2.0 to 3.4 /V). It is a third of a gate-driven pair's, so every figure that depends on G·t_ramp against the decoder's pulse loss is three times worse than it would be with gate drive.

The rest of the loop was changed as far as it blocked the input stage. The trip inverter's first stage has a stack of four pfets W 0.42 L 0.35 in place of one pfet L 1 and an nfet W 8 L 0.5 in place of L 0.15, which moves the trip point to 0.21, 0.27 and 0.30 V at ss, tt and ff, and its later stages use short pfets. In the MCswap driver the t_D element runs on a stack of three pfets L 0.35 and an nfet W 0.84 L 0.5 into a 2 um by 2 um MIM, where a pfet L 1 and an nfet L 2 gave a t_D of 2.9 us at ss. The output stage is a stack of two pfets W 2 L 0.35 and an nfet W 10 L 0.5 (about 0.3 and 0.26 uA at ss), and the decoder's DN pfet stack is 2 um wide to drive the larger nfet gate.

Judge run
---------

``TRANSFER_AS=body CORNERS=main DESIGN_JOBS=2 python3 transfer.py`` (design/results/transfer_body.md, blocks fingerprint in that file):

.. list-table::
   :header-rows: 1

   * - Corner, level
     - T0
     - gm+ / gm- (uS)
     - gm x T0 (pF)
     - Dead zone (mV)
     - rho
     - Min V_S - V_D (mV)
     - Supply
     - INP running / EN low

   * - tt 10%
     - 1.26 us
     - 2.47 / 1.61
     - 3.1
     - 0 to 14.3
     - 1.53
     - 15.8
     - 144 nA
     - -3.5 pA / -1.2 pA
   * - tt 50%
     - 1.19 us
     - 4.05 / 11.3
     - 13.5
     - 0 to 8.2
     - 4.71
     - 36.2
     - 152 nA
     - 0.7 pA / 30 fA
   * - tt 90%
     - 1.21 us
     - 1.97 / 13.4
     - 16.2
     - 0 to 6.4
     - 2.47
     - 62.1
     - 150 nA
     - 16.5 pA / 1.2 pA
   * - ss 10%
     - 17.6 us
     - 0.75 / 1.06
     - 18.7
     - -1.2 to 5.3
     - 1.07
     - 21.3
     - 8.5 nA
     - -1.1 pA / -1.1 pA
   * - ss 50%
     - 17.1 us
     - 0.65 / 1.75
     - 30.0
     - 0 to 6.3
     - 1.55
     - 14.8
     - 8.9 nA
     - 0.15 pA / 16 fA
   * - ss 90%
     - 18.3 us
     - 0.23 / 1.26
     - 23.0
     - -3.4 to 2.4
     - 2.21
     - 7.3
     - 8.1 nA
     - 2.6 pA / 1.1 pA
   * - ff 10%
     - 227 ns
     - 0.64 / 0.08
     - 0.15
     - none found
     - inf
     - 9.0
     - 2.17 uA
     - -92 pA / -1.3 pA
   * - ff 50%
     - 219 ns
     - 1.27 / 0.20
     - 0.28
     - none found
     - 2.03
     - 17.7
     - 2.18 uA
     - 13 pA / 34 fA
   * - ff 90%
     - 219 ns
     - 0.90 / 3.41
     - 0.75
     - 0 to 0
     - 1.33
     - 26.7
     - 2.15 uA
     - 764 pA / 1.7 pA

At ff and 90% the dead zone reads 0 because the offset (-8.7 mV) lies between two steps and both edges are found next to it. At ff 10% and 50% the output current keeps one sign over the whole staircase, so neither an offset nor a dead zone is found.

Three targets are met: the INP current at ff (at most 0.76 nA running, 1.7 pA with EN low), f0 at ff (4.6 MHz at most) and the supply current at tt (152 nA at worst). The well loading that the plan named as the candidate's main risk is therefore not the limit. The others are missed, for the reasons below.

The level bench at tt on this schematic (``signoff sim -j 2 signoff/rotor_follower.toml level --corner tt --samples 0 --out build/sim_level``) settles the follower within 5.94, 1.77 and 1.48 mV of the input at 10, 50 and 90% of supply with 150 pF, at 74 to 77 nW, so the follow_tt and power rows are met at tt (the same bench with the trip nfet at L 0.15 gave 10.1, 1.77 and 2.17 mV). No other bench or corner was run on it.

What limits it
--------------

**MUL overshoots the pairs' window.** The trip chain answers a rising MUL only once its nfet first stage has about 0.3 V of gate drive, and a falling MUL once the pfet stack has about 0.25 V. In free-running runs at mid-supply with the first stage's nfet at L 0.15, MUL ran from about 0.1 to 0.33 V at tt and nearly from rail to rail at ss (0.02 to 0.4 V), and the nfet L 0.5 now in place answers a rising MUL only about 35 mV sooner. Meanwhile the body pairs need MUL between SN + 70 mV and SP − 70 mV, roughly 0.16 to 0.25 V at ss. The source of a body-driven pair follows the input by (n−1)/n, about 75 mV over 10 to 90% of supply, so the window moves with the level while the trip points don't. This gives the 7 to 27 mV headroom at ss and ff, the 17 to 18 us period at ss (each phase retraces a rail-to-rail swing at 17 to 40 mV/us), and part of the phase ratio. A first stage precharged by PD for each direction (R15) would let the chain answer within the window, and it is the next thing to build.

**The decoder loses the body pair's small time differences.** A correction is Δt = G·t_ramp·vD, which is about 2.5 ns/mV at tt and 0.3 ns/mV at ff (G near 5 and 2.7 /V, t_ramp about 0.5 and 0.1 us). The decoder loses one inverter delay (MULBNN) on one kind of pulse in each phase, so UP pulses pass only in the pull-down phase and DN pulses only in the pull-up phase (the per-phase charges in the table), which reads as a one-sided dead zone of 2 to 14 mV at tt and ss. At ff nothing shorter than a few ns passes and the output current is set by the stacked output pfet's off-leakage (48 nA at 10%), so no offset is found inside the steps. The per-phase loss and R29's minimum packet both call for a decoder that passes every pulse.

A symmetric decoder was tried (DNB = nand(MULBN, MULBPN), so both pulses end one inverter late). It made the pull-down phase pass both signs at tt, with gm- of 5 to 11 uS, but the ss transfer turned non-monotonic (−35 nA at −2 mV against −5 nA at −10 mV), and it was not kept.

Other failures met on the way, with their fixes:

* The kit's diode cards (parasitic__diode_pw2dn, parasitic__diode_ps2dn, diode_pw2nd_05v5, diode_pd2nw_05v5 and the others in the combined library) carry rs = 900e-12 ohm scaled by area. In ngspice here a reverse-biased 36 um2 junction fed through 100 kohm then settles 126 mV beyond its source, and the node's KCL is off by a microampere. The block copies the junction parameters of parasitic__diode_ps2nw (n-well to substrate, which the combined library does not have) and parasitic__diode_pw2dn (p-well to deep n-well) without rs, so the well junctions carry their own capacitance and leakage, with the corner's sw_nw_pw_cj and sw_pw_dnw_cj.
* nfet switches between the nfet pair and MUL (to isolate it with EN low) needed tens of um at ss, because their gate drive is VDD less the pair's drain voltage. The nfet pair therefore drains onto MUL directly, and MUL is parked at VDD with EN low, which reverse-biases every nfet junction.
* A single output pfet W 1 L 0.35 leaked about 100 nA at ff into the held OUT, which the transfer run reads as a standing output current. Two pfets W 2 in series halve it, which is still the largest term at ff.

What is left
------------

In order: a trip chain whose first stage is precharged for each direction, so that MUL stays inside the pairs' window and the ss period comes down; a decoder that passes every pulse as a minimum packet (R29); then the output stage's off-leakage at ff, and the tail balance at 10% of supply, where the pull-down tail runs with about 30 mV across it at ss. The rho column mostly shows the decoder's per-phase loss (it takes the smaller charge of each phase over both signs), so it is read again once every pulse passes. Offset has not been run. The pfet pair's area (8 um2 per device) and the nfet pair's (1 um2) are far below what the body's gm/gmb of 3 to 4 needs for a 4.2 mV sigma, so the next revision also needs larger input devices. The other design runs (slopes, tdelay, noise, crossings) still address the first cut's c_element and were not ported.
