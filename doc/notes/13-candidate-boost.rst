Candidate (b): boosted input rail
=================================

This candidate takes both phases' ramp current from one pfet pair per phase, on a tail that hangs from a rail VB near 2 VDD. VB comes from a cross-coupled doubler clocked by PD, so the pump runs only while the loop runs and stops with EN. With a rail a full supply above VDD, a pfet pair with its gates anywhere from VSS to VDD keeps its source well below VB, and the tail, gated a full VDD below VB, carries a full-drive current that follows the loop's logic over corners. The pull-up pair drives MULP and MULN directly. The pull-down pair is folded through nfet mirrors switched at their sources by PD.

The judge run's figures below are for the blocks as committed with them (fingerprint ae5a1cf0722a). They show a core that runs at every corner and level with rho near 1 at tt and ss, but that misses most targets, and the notes after the table say which block sets each miss.

Circuit
-------

Two new blocks replace the two c_element instances in rotor_ota.

.. list-table::
   :header-rows: 1

   * - Block
     - Ports
     - Contents
   * - charge_pump
     - VDD VSS EN PD VB GU GD
     - Clock gates (NU = nand(PD, EN), ND = nand(PDB, EN) and their complements CKU, CKD), a cross-coupled doubler with 1 pF MIM flying capacitors and a 0.29 pF reservoir from VB to VDD, and a level shifter that gives the tail gates GU and GD a swing from VB - VDD to VB
   * - input_stage
     - VDD VSS EN PD VB GU GD INP INN MULP MULN
     - Pull-up tail (16 pfets W 0.42 L 0.35 in series, gates at GU) and pair; pull-down tail (same, gates at GD) and pair into nfet diodes W 32 with 1:1 mirrors onto MUL, source switches on PD; start paths; MUL park pfets on EN

The tails' gates are the key detail. A tail gated at VDD, as first planned, has VSG = VB - VDD, which is zero until the pump has run and falls with the pump's droop. GU and GD are capacitively level-shifted copies of the clocks, clamped to VB at the top, so in its own phase a tail sees exactly VSG = VDD whatever VB is. Its current then tracks the rest of the loop at every VB, and the loop starts before VB has risen.

Sizes and the reasons for them:

.. list-table::
   :header-rows: 1

   * - Device
     - Size
     - Reason
   * - Tails
     - 16 x pfet W 0.42 L 0.35 in series, bodies at VB
     - A short device keeps the full-drive corner spread (about 2 / 45 / 210 nA at ss / tt / ff). Fewer devices exceed the tt power budget. Body effect in the stack raises the ss-to-tt spread to about 22, against 11 to 13 for the logic
   * - Pairs
     - pfet W 8 L 2, bodies at VB
     - About 0.33 V of VSG at ss, low enough for the tail to stay saturated at 90% of supply with VB near 0.86 V at ss
   * - Mirror diodes and outputs
     - nfet W 32 L 0.5 (four fingers), 1:1
     - Low VGS for the fold's headroom at 10% of supply
   * - Restore nfets
     - W 16 L 0.5
     - Their gate is VB, below 2 VDD, and at ss they end each restore in weak inversion with body effect. W 2 left the low plate 0.1 V short of VDD and VB near 0.75 V at ss
   * - Start paths
     - pfet on PD (or PDB) in series with a pfet W 1 L 1 gated by the same phase's tail gate
     - The second device has 2 VDD - VB of drive, so it is on until VB has risen and nearly off once the pump runs
   * - Trip inverter first stage
     - pfet W 0.42 L 0.35 against nfet W 4 L 0.5
     - Short devices only, so the chain delay follows the full-drive currents; the first cut's pfet L 1 took several microseconds at ss

Judge run
---------

``cd design && TRANSFER_AS=boost CORNERS=main DESIGN_JOBS=2 python3 transfer.py`` writes design/results/transfer_boost.md. Its main figures:

.. list-table::
   :header-rows: 1

   * - Corner, level
     - T0
     - gm+ / gm- (uS)
     - gm x T0 (pF)
     - rho
     - Dead zone (mV)
     - Min V_S - V_D (mV)
     - Supply
     - INP running
   * - tt 10%
     - 0.84 us
     - 15.8 / 10.3
     - 13.2
     - 1.17
     - -1.2 to 5.5
     - -16 (up pair)
     - 485 nA
     - -2.2 nA
   * - tt 50%
     - 0.90 us
     - 16.8 / 16.0
     - 15.1
     - 1.07
     - -1.0 to 5.3
     - 5.5 (down pair)
     - 447 nA
     - -2.6 nA
   * - tt 90%
     - 1.05 us
     - 9.3 / 17.7
     - 18.6
     - 1.02
     - 0 to 5.2
     - 73 (down pair)
     - 412 nA
     - -4.8 nA
   * - ss 10%
     - 16.2 us
     - 0.59 / 1.11
     - 18.0
     - 1.08
     - 0 to 1.6
     - 1.7 (down pair)
     - 21 nA
     - -0.13 nA
   * - ss 50%
     - 17.3 us
     - 0.54 / 1.42
     - 24.6
     - 1.06
     - 0 to 1.6
     - 70 (down pair)
     - 19 nA
     - -0.13 nA
   * - ss 90%
     - 21.8 us
     - 0.35 / 1.68
     - 36.7
     - 1.00
     - 0 to 1.4
     - 187 (down pair)
     - 14 nA
     - -0.11 nA
   * - ff 10%
     - 185 ns
     - 48.7 / 19.0
     - 9.0
     - 1.63
     - -3.0 to 10.4
     - -45 (up pair)
     - 4.3 uA
     - -8.4 nA
   * - ff 50%
     - 191 ns
     - 83.6 / 70.7
     - 15.9
     - 1.01
     - 0 to 8.2
     - -0.5 (down pair)
     - 4.1 uA
     - -11 nA
   * - ff 90%
     - 221 ns
     - 32.9 / 83.7
     - 18.5
     - 1.11
     - -0.6 to 6.9
     - 147 (down pair)
     - 3.7 uA
     - -9.6 nA

Met: f0 at ff (4.5 to 5.4 MHz), rho at tt and ss (1.00 to 1.17), gm x T0 at tt and ff and at ss 10%. Missed: gm at ss, T0 at ss, the dead zone, gm x T0 at ss 50% and 90%, the slower phase's 2Q/vD at ss and at tt and ff 90%, the headroom at 10%, the INP current at ff and the supply current at tt.

What sets each miss
-------------------

T0 at ss is 16 to 22 us against 7 us. The pull-up tail gives about 2 nA at ss into roughly 70 fF of MUL, a slope near 30 mV/us, and the first trip stage then takes 5 to 8 us to resolve, with t_D adding 1 to 3 us. The tail cannot simply be made stronger, because its ss-to-tt spread (about 22) is twice that of the logic and the tt supply is already over budget. The ss gm (0.35 to 1.7 uS against 2.8) follows from that period and from the first cut's output stage (MPO W 5 L 1, about 27 nA at ss).

The dead zone (1.4 to 1.6 mV at ss, 5 to 10 mV at tt and ff) is the first cut's decoder and output stage. In the up phase the decoder's UPB pulse loses one inverter delay, and the W 5 L 1 output pfet gate swallows short pulses (R29). Nothing in this candidate changes that path.

Supply at tt is read by the judge from its first step, which starts two periods after time zero and so includes the charging of the pump's capacitors. A run that averages from 30 to 40 us at tt and 10% gives 275 nA: pump and tails 159 nA, trip inverters 54 nA, MCswap driver and equaliser 48 nA, decoder 12 nA, input stage (outside the tails) 2 nA. The tails take about 2 x 45 nA from VDD through the doubler, and the restore nfets' gates add about 20 nA of switching charge.

The headroom at 10% has two causes. In the pull-up phase at ff the trip point sits near 0.4 V (0.73 VDD), because the first trip stage's minimum pfet is about 250 times stronger than the nfet at VDD/2 there, and MUL then runs up to the pair's source. In the pull-down phase the smallest V_S - V_D falls at the start of each phase: while the pull-down tail is off, the pair's leakage charges the held diode node up to the tail node, so the first nanoseconds after PD rises start from zero. Later in the phase the fold has 100 to 290 mV at ss and 60 to 220 mV at ff (scratch runs).

The INP current at ff (8 to 11 nA running, 0.3 nA with EN low) comes with the pair's gate area (W 8 L 2, 16 um2 a device); with W 4 L 2 it was 3.8 to 4.2 nA. Its cause was not traced.

Start-up and EN low
-------------------

In the DC solution the pump nodes sit at 0.04 to 0.33 V, depending on corner and level, and the tail gates at VB, so the tails are off. The start paths carry the first phases, each PD edge then kicks the doubler, and GU and GD take over within a few periods. At ss the first PD edge comes at 7 to 10 us, and VB reaches 0.86 V. With EN low the clock gates hold all four plates low, the tail gates go to VB, the mirrors' switches are open (PD is low) and the park pfets hold MUL at VDD, so nothing but leakage flows once VB has sagged. design/decks/boost_startup.sp presets VB, GU, GD and both plates to one rail at ss (0.45 V, 0 C, 50% of supply, OUT held), runs EN high for 200 us and then low for 100 us.

.. list-table::
   :header-rows: 1

   * - Preset
     - First PD edge
     - Tenth PD edge
     - VB at 199 us
     - Supply, running
     - Supply, EN low (280 to 300 us)
     - VB at 300 us
   * - VSS
     - 2.4 us
     - 66 us
     - 0.854 V
     - 15.7 nA
     - 0.20 nA
     - 0.60 V
   * - VDD
     - none in 300 us
     - none
     - 0.449 V
     - 0.07 nA
     - 0.47 nA
     - 0.50 V

With everything at VDD the tails and the start paths both have zero drive, and the loop does not start (R27 stands for this preset). Adding two pfets W 0.42 L 8 from VDD onto MULP and MULN, gated by PD, starts it: in a scratch copy of the blocks the first PD edge came at 32 us and VB reached 0.851 V at 199 us, though the tenth rising edge was not found within 300 us. They were not kept, because they are a common current in the pull-up phase (0.3 / 11 / 80 nA at ss / tt / ff) and the judge run was not repeated with them.

The start regime has a side effect the judge run is sensitive to. While VB is still rising the tail gates' low level lags it, so the tails get more than VDD of drive and the first ten or so periods are two to three times shorter than the running ones. The judge run takes T0 from the median period of its first run, which then comes out short, and with longer pairs (W 4 L 4) and a lower trip point it left fewer than four whole periods in one step at tt and at ss.

Attempts that were not kept
---------------------------

.. list-table::
   :header-rows: 1

   * - Change
     - Result
   * - Tails gated at the doubler's flying nodes (VSG = VB - VDD)
     - In the DC solution the tails are off, and the loop stayed in one phase for over 100 us at ss
   * - Unconditional start pfets W 0.42 L 8 onto MUL and the diodes
     - Started, but cost 12 to 30% of the gain as a common current
   * - Start paths gated by the other phase's tail gate
     - Weak once VB sits near VDD; the loop stuck in the pull-down phase at ss
   * - Pairs W 4 L 4 and a trip stage nfet W 16
     - ff 10% headroom 61 mV (pull-up) and 66 mV (pull-down) in a scratch run, ss 90% period near 24 us; the judge run's T0 estimate failed at ss 90% (above)
   * - Off nfets to put the plates or the tail gates near VSS in the DC solution
     - Plates at VSS slowed the doubler's bootstrap to about 10 us at tt; tail gates did not follow the leakage ratio and the loop did not start

What is left
------------

The ss period needs the trip chain's first stage redone (a stage precharged by PD for each direction, R15) and a t_D element on full-drive devices; the tail current can't carry it alone. The decoder must pass every pulse as a minimum packet and the output stage needs short devices (R29, R11). At 10% the trip point must come down at ff, and the held diode nodes need to be kept from charging up while the pull-down tail is off, for example by a switch that returns the diode node to its own mirror's source. The start regime should be made no faster than the running loop, so that the judge run's first-run period holds. The pump takes about 1300 um2 of MIM (2.7 pF: two 22 x 22 um, one 12 x 12 um, two 10 x 10 um) and about 70 nA at tt beyond the tails.
