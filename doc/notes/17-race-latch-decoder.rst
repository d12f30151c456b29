Decoder that passes every pulse
===============================

The state decoder now decides the sign of each phase with a race latch and then holds its output for at least a few gate delays, so a MULB pair that crosses a fraction of a nanosecond apart still gives one whole charge packet. The loop then dithers by one packet around the offset instead of resting in a dead zone (R29). The ports of state_decoder and output_stage are unchanged, and no other block was touched.

Circuit
-------

Each kind of phase has its own latch, because the MULB pair falls in a pull-up and rises in a pull-down:

- A NOR latch (C, D) races the falling edges. D rises when MULBN falls first, which asks for UP, and C when MULBP falls first, which asks for DN. Both MULB high clear it before every pull-up.
- A NAND latch (A, B) races the rising edges. A falls when MULBP rises first (UP) and B when MULBN does (DN). Both MULB low clear it before every pull-down.

Neither latch needs a complement of MULBP or MULBN, so the old decoder's skew is gone. That skew came from the inverter on MULBN, which ended UP pulses one inverter early in the pull-up and DN pulses one inverter early in the pull-down.

A pulse ends five gates after both MULB have crossed. HB (a copy of the NAND latch's stack) falls once both are high and HL (a copy of the NOR latch's stack) rises once both are low. Each goes through a gate that also takes EN and then four inverters, giving HBE and HLE. The grants are U1 = nor(A, HBE) and V1 = nor(B, HBE) for the pull-down and D·HLE and C·HLE for the pull-up. UPB = not(U1 + D·HLE) and DN = V1 + C·HLE, each through minimum AOI gates and a driver taper. A pulse therefore lasts from the first crossing to five gates after the second, which is the input's Δt plus a minimum packet. EN low holds HBE high and HLE low, which ends every pulse and leaves UPB high and DN low.

Each latch also follows the MULB pair in the other kind of phase, and its grant can then rise again once HBE or HLE falls. This only happens while the pair already asks for the same sign, inside that phase's own pulse, so it adds no charge.

.. list-table:: Sizes
   :header-rows: 1

   * - Devices
     - Size
     - Why
   * - Latches, HB and HL
     - nfets W 1 L 0.5 in the NAND stacks, W 0.42 in the NORs, pfets W 0.42 L 0.35
     - HB and HL copy the latches' stacks, so the end of a pulse is timed against the same edges as its start
   * - End chains
     - NAND or NOR with EN, then four inverters, pfets W 0.42 L 0.35, nfets W 1 L 0.5
     - Five gates is the shortest end that lets the grant reach the output gates at every corner (see below)
   * - AOI gates UQ, DQ
     - nfets W 1 L 0.5, pfets W 0.42 L 0.35, equal for both signs
     - The latch outputs see equal loads, because a heavier one loses the race it should win
   * - UPB driver
     - inverter W 0.42 / 1, then pfet W 1 and nfet W 3
     - Drives the two output pfets' gates (about 12 fF)
   * - DN driver
     - two minimum inverters, then pfet W 1 and nfet W 3
     - Drives the output nfet's gate (42 fF)
   * - Output stage
     - unchanged: two pfets W 2 L 0.35 in series, nfet W 10 L 0.5
     - See the output stage below

Block runs
----------

The decoder and output stage were first run alone, with MULBP and MULBN driven by two trip_inverters whose inputs step a given dt apart, loaded by an mcswap_driver and rotor_ota's wire estimates, with OUT held at 10, 50 and 90% of supply. Each slot has one falling pair (a pull-up) and one rising pair (a pull-down), and the charge into OUT is integrated over each half slot less the leakage at dt = 0. The dt grid is 0, 0.1, 0.3, 1, 3, 10 and 30 times 1 ns at tt, 10 ns at ss and 0.1 ns at ff, so the widths below are the first grid point that passes, an upper bound on the loss. The charge at that point is the packet, and it includes I·dt.

.. list-table:: Shortest passing pulse and its charge, worst of the three levels
   :header-rows: 1

   * - Corner
     - Pull-up, UP / DN
     - Pull-down, UP / DN
     - Packets over levels and signs
   * - tt
     - 0.1 ns / 1 ns
     - 3 ns / 3 ns
     - 6.6 to 56 fC
   * - ss
     - 10 ns / 10 ns
     - 30 ns / 30 ns
     - 6.5 to 51 fC
   * - ff
     - 0.1 ns / 0.3 ns
     - 0.3 ns / 1 ns
     - 3.8 to 98 fC

The old decoder lost 33 to 66 ns at tt and 0.4 to 1 us at ss (design/results/pulse_loss.md, run on the first cut's sizes). The loop now corrects in whichever phase passes its pulse, and the pull-up passes from 0.1 to 1 ns at tt, 0.1 to 0.3 ns at ff and 10 ns at ss, well under the 2.5, 0.3 and some tens of ns that 1 mV makes there. The pull-down still loses 3 ns at tt, up to 1 ns at ff and up to 30 ns at ss. The largest packet is the DN packet at ff and 90% of supply, where the output nfet carries 29 uA, and it is 8 times the 12 fC limit.

Judge run
---------

``TRANSFER_AS=dec CORNERS=main DESIGN_JOBS=2 python3 transfer.py`` (design/results/transfer_dec.md, blocks fingerprint 4f1379619bb0). The kept core's figures are from design/results/transfer_body.md.

.. list-table::
   :header-rows: 1

   * - Corner, level
     - Dead zone (mV), kept / now
     - rho, kept / now
     - Slower phase 2Q/vD (pF), kept / now
     - gm+ / gm- (uS), now
     - gm x T0 (pF), kept / now
     - Supply, kept / now
   * - tt 10%
     - 14.3 / 1.53
     - 1.53 / 1.67
     - 6.33 / 17.8
     - 7.0 / 11.0
     - 3.1 / 13.8
     - 144 / 194 nA
   * - tt 50%
     - 8.19 / 0.46
     - 4.71 / 1.15
     - 27.8 / 24.5
     - 7.64 / 18.9
     - 13.5 / 22.5
     - 152 / 201 nA
   * - tt 90%
     - 6.4 / 0.28
     - 2.47 / 1.11
     - 33.4 / 29.7
     - 3.13 / 19.9
     - 16.2 / 24.0
     - 150 / 196 nA
   * - ss 10%
     - 5.27 / 0.46
     - 1.07 / 1.06
     - 28.3 / 24.6
     - 0.56 / 1.15
     - 18.7 / 20.3
     - 8.5 / 10.4 nA
   * - ss 50%
     - 6.26 / 0.26
     - 1.55 / 1.09
     - 36.2 / 34.2
     - 0.61 / 1.33
     - 30.0 / 22.7
     - 8.9 / 12.5 nA
   * - ss 90%
     - 3.44 / 0.45
     - 2.21 / inf
     - 33.3 / 29.9
     - 0.06 / 1.50
     - 23.0 / 27.4
     - 8.1 / 9.9 nA
   * - ff 10%
     - none found / 0.42
     - inf / 1.77
     - 0.291 / 13.6
     - 31.7 / 53.6
     - 0.15 / 12.2
     - 2.17 / 3.43 uA
   * - ff 50%
     - none found / 0.45
     - 2.03 / 1.78
     - 0.56 / 21.4
     - 29.3 / 79.4
     - 0.28 / 17.4
     - 2.18 / 3.44 uA
   * - ff 90%
     - 0 / 0.34
     - 1.33 / 1.53
     - 1.48 / 20.4
     - 9.71 / 89.4
     - 0.75 / 19.5
     - 2.15 / 3.41 uA

The dead zone is now within 0.5 mV at eight of the nine points. On the kept core only ff 90% read within 1 mV, and that only because its -8.7 mV offset fell between two steps. An offset is now found at every point (0.2 to 0.8 mV at tt, under 0.05 mV at ss, -2.2 to -0.07 mV at ff). rho is within 1.5 at four points (tt 50% and 90%, ss 10% and 50%) against two before. INP current, f0 and the supply current at tt stay met. The headroom and T0 belong to the input stage and trip chain and are unchanged, and gm at ss stays far under 2.8 uS (0.06 to 0.6 uS on the weaker sign).

What is still missed, by this block:

- tt 10%: the dead zone is 1.53 mV on the negative side. At -1 mV the output gives -0.15 nA, because the DN pulses of about 1 ns that the input makes there fall inside the pull-down's 3 ns loss and the pull-up's 1 ns loss.
- rho at ff (1.53 to 1.78) and at tt 10% (1.67): the two kinds of phase now give different packets, the pull-down's about twice the pull-up's (table above), because the NAND latch's stacks resolve later than the NOR latch's. At ss 90% the pull-down's charge for vD > 0 has a slightly negative slope (-1.6 pF), so rho reads inf.
- gm x T0 at tt 90% is 24.0 pF, at the limit, because every pulse now reaches the output. ss 90% (27.4 pF) was 23.0 before.
- The packet: 3.8 to 98 fC against 6 fC (12 fC at most). At ss the packet (about 20 to 50 fC in a 17 us period) is as large as the linear charge at 2 to 5 mV, so the ss transfer is close to a relay and its steps are not monotonic (ss 50%: -41 nA at -1 mV, -14 nA at -2 mV). A packet within budget needs an end one gate after the grant at the output, about 20 ns at ss and 0.3 ns at ff, where this decoder ends five gates after the second crossing.

The level bench at tt (``signoff sim -j 2 signoff/rotor_follower.toml level --corner tt --samples 0 --out build/sim_level``) gives a follower error of 0.059, 0.26 and 0.31 mV at 10, 50 and 90% of supply (5.94, 1.77 and 1.48 mV on the kept core) and a power of 105 to 113 nW (74 to 77 nW before). follow_tt and power stay met. That run used the benches' former 10 ns maximum step; at the present 2.5 ns the level bench at tt gives 0.776, 0.058 and 0.076 mV and 122 to 135 nW on the schematic (CI run of commit b514f70).

Output stage
------------

The output stage is unchanged. Its devices were checked at DC with the gates at the rails:

.. list-table:: Output currents (uA), MPO on / MNO on / both off
   :header-rows: 1

   * - Corner
     - OUT 10%
     - OUT 50%
     - OUT 90%
   * - ss
     - 0.196 / 0.304 / 5e-6
     - 0.168 / 0.397 / 4e-6
     - 0.080 / 0.436 / 2e-6
   * - tt
     - 2.44 / 3.20 / 6e-4
     - 2.12 / 4.35 / 5e-4
     - 0.80 / 4.72 / 3e-4
   * - ff
     - 8.82 / 15.8 / 0.047
     - 7.12 / 27.1 / 0.040
     - 2.07 / 28.9 / 0.020

MNO at 10% gives 0.30 uA at ss, but MPO at 90% gives only 0.080 uA, under the 0.23 uA floor. This was so on the kept core too. The off-leakage at ff is 47 nA at 10% of supply (1/190 of MPO's 8.8 uA there) and 20 nA at 90% (1/102 of 2.07 uA), so it is within I_ON/100 at every level, just so at 90%.

Two pfets W 10 L 0.35 in series give 0.24 uA at ss and 90%, with 0.1 uA of off-leakage at ff. Wider devices carry about 40% less per um at ss in the kit's model than W 2 (two W 6 give 0.15 uA), which is why it takes W 10. We tried them with an nfet W 8 and a four-stage UPB driver (commit c6689c1, judged in full). I_max at ff rose to 43 uA and the packets at ff 10% to 150 to 250 fC, and the judge run lost what the decoder had gained: gm x T0 of 48 pF at tt 10% and 32 to 34 pF at ff, a dead zone of 2.8 mV at ff 10%, and at ss 10% and 50% a transfer whose slope changes sign, so neither an offset nor a dead zone is found. That stage was not kept. The floor and the packet limit pull I_max in opposite directions by the ratio of MPO's saturated current at ff to its 45 mV current at ss (about 175), so they can only both be met with a packet of about one gate delay.

EN low
------

With EN low every node of the decoder sits at a rail (UPB high, DN low, HBE high, HLE low), so it draws only leakage. Its 68 devices leak more than the old decoder's 27, mostly through the off W 0.42 pfets at about 100 nA/um at ff. A short transient of rotor_ota with EN low, OUT and INP at mid-supply, averaged over 2 to 4 us, gives a supply current of 121 nA at tt and 2.49 uA at ff, against 111 nA and 1.66 uA on the kept core. The kept core's share looks like more than leakage. With EN low MUL should be parked at VDD, but it sits at 0.46 V at tt, and the likely path is the drain junction of body_pair's switches XMCP and XMCN, whose wells are tied to the parked-low dpp and dpn, so the junction from MUL is forward biased. This was not traced further. It is a body_pair matter and was left as it is.

Failures met on the way
-----------------------

- A Seitz mutex on requests selected by a phase C-element (X) passed nothing under 3 ns at tt. The request AOI gates hung on the complements of MULBP and MULBN, both requests fell nearly together, and the mutex resolved in some 40 ns, later than X ended the request.
- With one gate between both-crossed and the end, the grant and the end reached the AOI gates nearly together, and a W 0.42 nfet stack into a W 3 driver gate could not pull the output down in that time. Three gates still lost pulses under 3 ns at tt. Five gates pass them.
- The NOR latch picked the later MULB while D drove the W 3 driver directly and C a W 1 gate. The AOI gates are now equal and minimum, with the drivers after them.
- Wider NAND latch stacks (W 2) did not shorten the pull-down loss at tt.

The block runs above came from a scratch generator under build/dec that is not kept. No other bench, corner or crossing was run on this netlist.
