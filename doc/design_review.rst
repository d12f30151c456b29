Design review
=============

The architecture was reviewed before any circuit was drawn, by reading and hand calculation, and changed wherever a failing case could be shown. A second reading of the architecture against the specification added C1 to C3. Each finding keeps the test or run that covers it. "At the corners, not yet run" marks a run that exists but whose corner figures come later.

.. list-table::
   :header-rows: 1
   :widths: 5 32 8 28 27

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - R1
     - The MUL difference left at the end of a phase carries into the next, so the loop integrates twice. At ss, mid-supply and 15 pF a carried fraction of 0.74 with r = 0.8 gives 67% overshoot.
     - high
     - Equaliser joins MULP and MULN during the t_D window. Carried fraction budgeted at 0.2.
     - ``make -C design carried`` (design/results/carried.md); overshoot and stability rows
   * - R2
     - The ramp only retraces the overshoot built during t_D, so eta is near 0.5. With I_ON of 0.12 uA the bandwidth at ss and 150 pF is 1.6 kHz.
     - high
     - Loop equations rewritten, I_ON of at least 0.23 uA at ss, t_D from a full-drive device.
     - gbw row at ss; ``make -C design tdelay``; model_gbw row once the model exists
   * - R3
     - A PD switch next to MUL dumps its internal node onto MUL at every swap, so both sides start below the trip point and no pulse is made.
     - high
     - PD switches at the rails, input devices next to MUL.
     - blocks/c_element.spice; static_error and gbw rows
   * - R4
     - At 10% and 90% of supply the two phases' slopes differ by orders of magnitude, so the slow phase's r and the fast phase's dead zone both grow.
     - high
     - r budgeted on the slower phase and the dead zone on the faster one; slope ratio of at most 1.5; current limiters at the rails.
     - ``make -C design slopes`` (design/results/slopes.md); stability and static_error rows
   * - R5
     - A ramp set by the mid-supply current grows 300 times faster from ss to ff while gate edges grow 100 times, so the dead zone reaches 2 to 3 mV at ff.
     - high
     - t_D from a full-drive device sets the ramp.
     - ``make -C design tdelay`` and ``make -C design pulse_loss`` (design/results/pulse_loss.md: 26 to 44 ns of lost pulse at tt, a 10 to 18 mV dead zone on the loop model, budget missed at every corner); static_error row
   * - R6
     - The kickback rule allowed 0.27 fF on INP, less than one minimum device, while offset needs wide nfets.
     - medium
     - Rule replaced by its result: the DC output shift between a 100 kohm and a 0 ohm source stays below 0.3 mV.
     - ``make -C design kickback`` (design/results/kickback.md: shift at most 0.12 mV, at ff; at tt and ss the output rests inside the dead zone, so the run shows little there)
   * - R7
     - An offset sigma of 5.5 mV fails the 20-sample mean plus three sigma row on 40% of seeds, and trip-inverter mismatch was left out.
     - medium
     - Sigma of at most 4.2 mV, budgeted term by term, trip mismatch included.
     - ``python3 -m budget.budget``; offset row; 200-sample run at the corners, not yet run
   * - R8
     - A start-up bench that starts the hold node at a rail measures slewing, 405 us at ss, not start-up.
     - medium
     - Hold node preset to the input, inner nodes preset with EN high from the start.
     - startup row (benches/startup.sp, presets 0 and 1)
   * - C1
     - With a fixed t_D at ss the pull-up at 10% of supply drives MUL into the rail within t_D, so the next ramp is short and the dead zone reaches 9 mV. A slope-ratio bench alone does not show it.
     - high
     - A current-limiting device per phase in each C-element (the rail switches, L 3 and L 6). The slope run reports absolute slopes and the implied MUL swing at 10, 50 and 90% in every corner.
     - ``make -C design slopes``; static_error row
   * - C2
     - Static error and PSRR are judged on identical halves, so trip mismatch, which changes with the swing and hence with input level and supply, never shows.
     - medium
     - Level-dependent trip offset added to the budget. Fixed-seed mismatch runs of the static and supply benches at typical, held to the same 3 mV and 34 dB.
     - Project rows static_error_mismatch and psrr_mismatch (signoff/rotor_follower.toml); ``python3 -m budget.budget``
   * - C3
     - Only a rising step was measured. A stronger output nfet overshoots falling steps while rising ones pass.
     - high
     - The step bench applies a rising and a falling 10 mV step and reports the lower bandwidth and the larger overshoot. The output devices are matched at mid-supply.
     - gbw, overshoot and stability rows (benches/step.sp)

The first review also checked, and found sound: the feedback sign through both C-elements, the trip inverters, the decoder and the output stage; the A, B, C, D sequence and the PD polarity; the complementary devices adding with the same sign; start-up with no stable stuck state; off-path leakage at the temperature extremes; EN falling mid-phase; the error budget's root-sum-square; kT/C at 150 pF; and the CPU estimate.

Review of the first cut
-----------------------

The first cut was reviewed against the specification and the plan with short single-block runs at three corners and a 20-seed mismatch run of the C-elements and trip inverters. The plan was revised for each finding. A revised core was built for R9 to R18 and then reviewed in turn (V1 to V7 below); it was not kept, so on the landed core these findings stay open, and the rows they touch stay in signoff/pending.

.. list-table::
   :header-rows: 1
   :widths: 5 32 8 28 27

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - R9
     - At ss the trip chain, not t_D, sets the loop period (156 us at mid-supply), so no ss bench holds ten periods.
     - critical
     - Chain delay at most t_D/3, no pfet of L 1 or more in a timing path. The revision's five-stage chain brought the ss period to 8.5 to 11.9 us, still too long (doc/attempts.rst); open.
     - Every row at ss; ``make -C design slopes``
   * - R10
     - The pull-down at mid-supply runs on an LVT nfet at VDD/2 drive, so the phases cannot stay within a ratio of 1.5 over levels and corners.
     - critical
     - Both phases draw from the same kind of device at each level. The revision's folded pairs held the ratio within 2 (doc/notes/06-balanced-input-stage.rst) but lost the gain at 10% (V1); open.
     - ``make -C design slopes`` (design/results/slopes.md); stability and static_error rows
   * - R11
     - The output pfet (W 5 L 1) gives 27 nA at ss, so the bandwidth at ss cannot reach 2 kHz.
     - critical
     - Short output devices with I_ON of at least 0.23 uA at ss. Tried in the revision; open on the landed core.
     - ``make -C design tdelay`` (I_ON per corner); gbw row at ss
   * - R12
     - The smallest charge packet is 9 to 73 fC, so the dead zone at ff is 13 to 23 mV and the output drifts across it.
     - high
     - Q_max = I_max x w of at most 6 fC. The revision's two-speed output stage brought the small packet to about 1 fC at tt; open on the landed core.
     - ``make -C design pulse_loss``; follow and static_error rows at ff
   * - R13
     - Offset comes from the small pfets, whose kit mismatch is about 9 to 10 mV um, and from the trip point.
     - high
     - Sigma of at most 5 mV budgeted from the kit's own mismatch. Open.
     - offset row; ``make mismatch_200`` (design/results/mismatch_200.md: sigma 13.9 mV over 197 samples)
   * - R14
     - The ramp window put r and the dead zone on different phases, so the two limits agreed only for a ratio up to 1.41.
     - high
     - Both limits bind the slower ramp, w/(G x 0.5 mV) <= t_ramp <= 0.8 x 15 pF/(G x I_max). Open.
     - ``make -C design pulse_loss`` and ``slopes``; overshoot, stability and static_error rows
   * - R15
     - At the ss slope floor an inverter first stage is too slow, and a faster slope drives MUL into the rail.
     - high
     - A slope and a chain delay that meet floor and ceiling together. The revision's sense stage still took 1.3 to 2 us at ss; open.
     - ``make -C design slopes``
   * - R16
     - The I_ON floor assumed a gain of 25 /V, and the step bench could not read a 2 to 2.5 kHz loop.
     - high
     - I_ON x G of at least 5.7 uA/V at ss. The step bench now gives each direction its own 500 us transient with 241 us of settling before its window; the I_ON floor is open.
     - gbw and follow rows at ss (benches/step.sp)
   * - R17
     - DC design runs cannot show a switched mirror's settling and kick, and the carried run missed a carry two phases later.
     - medium
     - Ratio measured on the free-running core, carried difference applied in both kinds of phase. Open, the landed core has no mirror.
     - ``make -C design slopes`` and ``carried``
   * - R18
     - A folded branch gated by PD alone keeps drawing current with EN low, and a short output pfet droops the hold node.
     - medium
     - Folded branches gated by EN too (held in the revision, see V4); droop stated per corner. The landed core has no folded branch; its droop is not stated yet.
     - Supply current and droop with EN low at three corners, not yet run on the landed core

Review of the revision
----------------------

The revised core was reviewed by one reviewer who had no part in it, with open-loop runs of rotor_ota (INN and OUT held, INP ramped through 100 kohm), inner-node runs, closed-loop power and EN runs, and start-up runs at tt. The reviewer ran no start-up at ss or ff and no kick-capacitor mismatch.

.. list-table::
   :header-rows: 1
   :widths: 5 32 8 28 27

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - V1
     - At 10% of supply the pair whose gates sit near VSS runs in triode under its tail limit and joins MULP and MULN through the shared tail. At ff the output gets a constant 5 fC a period over +-30 mV of input; at tt 0.45 and 0.19 ns of MULB skew per mV against 3.8 and 3.3 at mid-supply.
     - critical
     - Keep every active input device saturated up to the trip point, or take the 10% current off the shared source node. Not found; the revision was not kept (doc/notes/06-balanced-input-stage.rst).
     - follow_tt and follow rows at 10%; an open-loop transfer run at 10% and 90% per phase, not yet a design target
   * - V2
     - At ff the equaliser leaves a carried fraction of 0.52 at mid-supply, because MUL ends the pull-down near 0.2 V where both gate devices are weak and the EQ window is 14 ns.
     - high
     - A wider EQ window or a stronger nfet in the gate. Not applied, the revision was not kept.
     - ``make -C design carried`` at ff; overshoot and stability rows at ff
   * - V3
     - With EN low the hold node droops 0.20, 0.15 and 0.07 mV/us on 150 pF at ff at 10%, 50% and 90% (MPOB and MPOS leakage).
     - medium
     - Stack or EN-gate the output pfets, or state the droop per corner.
     - A droop run with EN low at three corners, not yet run on the landed core
   * - V4
     - With EN low the revision drew 1.59 uA at ff from off short pfets (trip chain, MCswap latch, PD buffer); no folded-branch current was left.
     - low
     - State it in the datasheet, or lengthen the wide off pfets.
     - A supply-current run with EN low at three corners, not yet run
   * - V5
     - Power at tt was 265 to 278 nW on 150 pF, 93% of the 300 nW row, with about 109 fF of kick MIMs on PD.
     - medium
     - Cut the PD kick capacitance first.
     - level.power_nw at tt (the landed core gives 35 nW, see the README)
   * - V6
     - PD falling kicks the shared TD tail to -0.19 V at ff and -0.17 V at ss, and it floats there for the whole pull-up phase.
     - low
     - Park TD at VSS in the pull-up phase.
     - An inner-node run of the tail nodes, not kept with the revision
   * - V7
     - At ss the decoder's complement inverters lose raise and lower pulses up to 120 ns long in one phase and stretch them by 65 to 130 ns in the other.
     - low
     - Balance the complement inverters' edges, or take both MULB polarities from the trip chain.
     - ``make -C design pulse_loss`` per phase at ss

The reviewer also checked, and found sound: EN falling mid-phase at ff and ss (PD stops within one edge and both MUL nodes park at VDD), start-up at tt from every inner node at 0 and at VDD, no overlap of the two output pulses, the feedback sign in both phases wherever there is gain, the A, B, C, D sequence, the equaliser at ss (carried fraction at most 0.13), and the headroom at ss at 50% and 90% in the pull-up.

Review of the drawn first cut and the second revision
-----------------------------------------------------

The drawn first cut and the balanced revision were read against the specification, and the plan's second revision was then reviewed with single-device runs at ss and ff and an ss inverter chain. The findings moved every loop time onto full-drive current and made the running core's open-loop transfer the judge of an input stage.

.. list-table::
   :header-rows: 1
   :widths: 5 32 8 28 27

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - R19
     - A headroom check with both MUL nodes held at one voltage cannot see a shared source joining them. At 10% of supply and tt the balanced revision's pfet pair ran in triode a few millivolts above MUL, and the output moved 0.3 nA per mV of input against 13 nA per mV at mid-supply.
     - critical
     - A pair stays saturated only while V_S - MUL is at least about 70 mV. Candidates are judged on the running core's open-loop transfer.
     - ``make -C design transfer`` (design/results/transfer.md), smallest V_S - V_D of each pair device
   * - R20
     - The ramps run on devices at about VDD/2 gate drive, which move 300 to 730 times from ss to ff, while t_D, the trip chain, w and I_ON move 37 to 94 times. At ss the chain took 5.5 to 128 us and the period was about 185 us; at ff Q_max reached 143 fC and the follower rested 55.8 mV off.
     - critical
     - Every current that sets a time in the loop is a full-drive current, which the input steers or modulates.
     - transfer run at tt, ss and ff; ``make -C design chain pulse_loss``; every row at ss and ff
   * - R21
     - No sky130_fd_sc_hd inverter completes a toggle at 100 kHz at 0.45 V and 0 C (an inv_1 rises in about 74 us), so the ripple bench gave no figure at ss.
     - high
     - The chain is driven from a 100 kHz source with 10 ns edges at every corner. The bench reports how many stages toggle and the chain's charge and peak current per period, and takes the ripple with them.
     - ripple row at every corner (figures aggressor_stages, aggressor_charge_fc, aggressor_peak_ua)
   * - R22
     - Slow mismatch samples dropped out of the statistics. At tt 4 of 20 offset samples and 66 of 200 gave no figure because fewer than ten periods fit the 70 us window.
     - high
     - The loop period at tt must hold for every sample, or the windows are set from the slowest sample's period.
     - offset row with 20 of 20 figures; ``make mismatch_200``
   * - R23
     - The layout, the model fit and the datasheet were built on a core that misses two corners.
     - medium
     - Nothing is drawn or fitted again until the judge run meets its targets at three corners. The layout and its configuration wait in signoff/pending.
     - signoff/pending (layout, layout_config, fault_layout)
   * - R24
     - The 15 pF figures at 90% ride on a single charge packet. Stability at 90% read 6.0% or 32.5% depending on the benches' kit cells.
     - high
     - gm_avg x T0 at most 24 pF for each sign of vD at every level, which bounds r at 0.8.
     - transfer run; stability and overshoot rows
   * - R25
     - A folded pfet pair at 10% runs in triode at ff in every pull-down phase. A pair pfet W 0.42 L 0.35 into an nfet diode W 42 L 0.5 keeps V_S - V_D of 22 mV at 20 nA at ff, while ss gives 97 to 114 mV.
     - critical
     - The judge reads V_S - V_D of every pair device in each phase at ff and ss, 10% and 90%, with MULP and MULN apart.
     - transfer run at ff and ss
   * - R26
     - Body-driven wells forward-bias at ff and load INP and OUT, worst with EN low (55.6 nA per device with the tails parked at VDD and the well at 10%).
     - high
     - Every tail gated by EN as well as PD, and the current into INP through 100 kohm held at 3 nA or less at ff, running and with EN low.
     - transfer run at ff (INP running and with EN low)
   * - R27
     - A boosted input rail can't start at ss. With VB preset to VDD the tail gated at VDD has no drive (about 300 us to the first phase), and with VB at 0 it is off.
     - high
     - A start tail with its gate at VSS, or a doubler clocked by its own ring until PD runs.
     - start-up from VB preset to VDD and to VSS at ss, where a candidate has a boosted rail (design/notes on the candidates)
   * - R28
     - The judge's r averages two phases, and the slower phase's r is 2 rho^2/(1 + rho^2) times larger. At rho = 2.1, gm_avg x T0 = 24 pF gives r = 1.30 in the slow phase.
     - high
     - The OUT current is averaged over each kind of phase separately. rho at most 1.5, and the slower phase's own 2Q/vD at most 24 pF.
     - transfer run (columns 2Q/vD up and down, rho)
   * - R29
     - At ss the dead zone, gm_avg and r can't all be met with a decoder that loses short pulses. 0.5 mV at 2.8 uS and 24 pF needs w of about 21 ns at G = 20, and an LVT inverter at ss takes 39 to 54 ns per edge.
     - high
     - The decoder and output pass every pulse, short ones as a minimum packet, so the loop dithers by one packet.
     - transfer run's dead zone at ss; static_error row at ss

Review of the rebuilt core
--------------------------

The body-driven core (blocks at commit 14c071a) was reviewed by one reviewer who had no part in the rebuild, with schematic runs in ngspice at ss, tt and ff: EN low and EN falling mid-phase, the follower resting at ff, a 20-seed offset run, the idle pair's charge with an A/B run in which the idle pair is held off, the loop at 10% and 90%, start-up from both presets, power at tt over whole periods, and 15 pF and 150 pF steps. It ran no crossings, no signoff bench and no decoder pulse-loss or kickback run, and EN came from an ideal source except in the start-up copies. S1 and S5 were then mended in blocks/body_pair.spice (commit 879f2f4); the others stay open.

.. list-table::
   :header-rows: 1
   :widths: 5 32 8 28 27

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - S1
     - EN low at ff and 70 C draws 1.67 uA. The pull-up switches' wells were tied to the pair's drains, which EN low parks at VSS, so their terminals on MUL forward-biased at 0.41 V and each switch carried 0.5 uA; MUL then sat at 0.44 V and the trip inverters drew 0.15 uA each.
     - critical
     - Switch wells tied to MUL and two switches in series. EN low at ff and 10% then draws 1.00 uA (body_pair 0.47, trip inverters 0.11 each, MCswap driver 0.21, decoder and output 0.05 each), still well above the first cut's 258 nA, because a W 16 LVT pfet with VDD across it leaks at ff. Open; with the race-latch decoder that followed, 1.79 uA (B2).
     - supply current with EN low at ff (hand-run deck until the disabled bench has a configuration again); signoff/pending
   * - S2
     - The follower at ff rests far above its input (46 mV at 10%, 15 pF), because the stacked output pfet's 47 nA of off-leakage exceeds what the weak gm at ff can correct.
     - critical
     - Open. The S5 fix raised gm at ff 10% from 0.64/0.08 to 13/14 uS in the transfer run, but the transfer still has no offset inside the steps at ff 10% and 50%. The output's off-leakage must fall to I_ON/100.
     - follow and static_error rows at ff; transfer run at ff
   * - S3
     - Hold droop with EN low at ff is 0.31 mV/us on 150 pF (47 nA of output pfet leakage at 10%).
     - medium
     - Open, with S2.
     - droop with EN low at ff (hand-run deck)
   * - S4
     - Offset far outside 20 mV. Twenty seeds at tt give mean -6.2 mV and sigma 26.9 mV.
     - critical
     - Open. Offset referred to the body is the gate's times gm/gmb, so the body pairs need several times the area (architecture, candidate (a)).
     - offset row
   * - S5
     - The idle pair conducts in the other phase and joins MULP and MULN through its floating source, returning 16 to 84% of the active pair's differential charge (gm at ff 10% 0.23 uS against 1.71 uS with the idle pair held off).
     - high
     - Each pair's gates are driven from a buffered copy of PD, so the idle pair is off.
     - transfer run (gm per sign)
   * - S6
     - The pull-up pair leaves saturation at ff (V_S - V_D of 31 mV at 10% when MUL crosses the trip point).
     - high
     - Open. The trip chain must answer before MUL leaves the pairs' window (R15).
     - transfer run's V_S - V_D column
   * - S7
     - ss is too slow: T0 of 17.6 to 18.3 us, and a 10 mV step on 150 pF at 50% has a time constant of 285 us (0.56 kHz).
     - high
     - Open, with S6.
     - gbw row at ss; transfer run's T0

The reviewer also checked, and found sound: power at tt over 15 to 16 whole periods (71.9, 76.1 and 74.9 nW at 10, 50 and 90%); start-up from both presets (tenth PD edge at 152 and 163 us at ss, 10.5 and 11.1 us at tt, no stuck state); EN falling mid-phase in either phase at ss and ff (UPB and DN off at once, PD low within 14 ns at ff and 0.78 us at ss, INP current with EN low about 1 pA); recovery from EN glitches at ss; 15 pF overshoot of 0.2% at ss and 0.3% at tt 90%; and the feedback sign.

Found in use
------------

.. list-table::
   :header-rows: 1
   :widths: 5 32 8 28 27

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - B1
     - The benches' 10 ns step missed fast edges: ff ripple 9.81 mV (signoff run 0f8658d), 0.527 mV at 1.25 ns (CI run b514f70), schematic.
     - high
     - 5, 2.5, 1.25 ns at ss, tt, ff.
     - ripple_step row; make -C design timestep
   * - B2
     - The pin tables called EN low a hold, but the core's leakage moves OUT, fastest at ff.
     - medium
     - Pin tables corrected; circuit unchanged.
     - benches/disabled.sp by hand: 1.79 uA at ff
