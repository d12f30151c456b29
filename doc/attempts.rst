Attempts on rows not met
========================

Each attempt below changed the core and was judged on hand-run transients at tt (10 mV steps at 15 pF, settled at the level named, with the output averaged over whole PD periods). The rows are judged at every corner by `signoff run`; the corner results are in the README's table and the open rows in signoff/pending. Every bench figure below ran at the benches' former maximum time step of 10 ns, which misses the loop's fast edges (on the present core's schematic it gave a worst follower error at tt of 0.472 mV and a ripple at ff of 9.81 mV in the signoff run of commit 0f8658d, where the CI run of commit b514f70 at 2.5 and 1.25 ns gives 0.776 mV and 0.527 mV); the benches now run at 5, 2.5 and 1.25 ns at ss, tt and ff (design/results/timestep.md), and only the README and signoff/pending give figures at those steps.

Overshoot and stability at 15 pF
--------------------------------

.. list-table::
   :header-rows: 1

   * - Attempt
     - Change
     - Result at tt, 15 pF
   * - 1
     - Output pfet W 6 L 1, nfet W 6 L 0.5, trip chain with first stage pfet W 0.42 L 3, nfet W 3 L 0.15
     - Mid-supply rising step settles in one period with no overshoot; falling step overshoots by 65%.
   * - 2
     - Output pfet W 5, nfet W 4; faster trip chain (first stage pfet L 0.5, nfet W 8)
     - Trip point rose to 0.267 V and the follower at 90% of supply fell into a limit cycle of about 80 mV peak to peak.
   * - 3
     - First stage pfet L 1, nfet W 8 L 0.15 (trip point 0.226 V)
     - Mid-supply 15% rising and 27% falling; 90% falling step undershoots by 150%.
   * - 4
     - Output sized for I_ON of 0.23 uA at ss (pfet W 3 L 0.5, nfet W 10 L 0.5)
     - Limit cycle 16 mV below the input at mid-supply; not kept (doc/notes/04-output-stage-drive.rst).
   * - 5
     - Attempt 3 with the output nfet cut to W 2.5, matched to the pfet at mid-supply
     - Mid-supply 13% rising and no falling overshoot; 9% at 90% of supply. Kept.
   * - 6
     - Attempt 5 with a faster trip chain (first stage pfet L 0.5, nfet W 16) to shorten the ss period
     - gbw 14.7 kHz and 13.4% at mid-supply, but the follower at 90% of supply and 15 pF never settled (step bench through ``signoff sim``, tt). Not kept.

At ss and ff the rows are not met with attempt 5. At ss the loop period is about 150 us (design/results/carried.md), so a 500 us bench holds too few periods to average, and the slope ratio at 10% and 90% of supply is 35 to 100 (design/results/slopes.md). The next lever is the trip chain's delay, which at tt is four to five times t_D and sets the MUL swing.

Offset
------

Each attempt was judged on the offset bench at tt with 20 mismatch samples (``signoff sim signoff/rotor_follower.toml offset --corner tt``; the first one is the CI run).

.. list-table::
   :header-rows: 1

   * - Attempt
     - Change
     - Mean plus three sigma
   * - 1
     - Direct nfet of the C-element W 10 L 0.15 (as built)
     - 46.55 mV (mean 3.2 mV, sigma 14.4 mV)
   * - 2
     - Direct nfet W 16 L 0.5, five times the gate area
     - 69.10 mV (sigma 20.9 mV); not kept
   * - 3
     - Direct nfet W 24 L 1
     - four of 20 samples never settled; not kept
   * - 4
     - Direct pfet W 1.03 L 1.22 and the trip inverter's first pfet W 0.84 L 2, six and four times the area at the same W/L (trip point 0.223 V at tt against 0.225 V), from the pfet sensitivities of finding R13
     - 7 of 20 samples give no figure, because their loop slowed to 7 to 9 whole periods in the 70 us window (run with the current benches on a copy of the project); not kept

doc/notes/05-offset-sensitivity.rst has the gate-shift sensitivities that led to attempts 2 and 3 and why they do not explain the spread. With the current benches the core as built gives no figure for the row, because one of the 20 samples (sample 4) runs only 9 whole periods in its 70 us window; the other 19 give mean 2.0 mV, sigma 15.8 mV and mean plus three sigma 49.4 mV (signoff run of the CI configuration).

Loop period at ss and the balanced input stage
----------------------------------------------

These attempts changed the input stage and the loop timing to bring the ss loop period within the ten periods that a 70 us averaging window holds (7 us at most). Each was judged on hand-run transients of the free-running follower at 15 pF and 10%, 50% and 90% of supply, one period read after 20 us. doc/notes/06-balanced-input-stage.rst describes the circuit, and its last netlists are at commit 4c5e4c6.

.. list-table::
   :header-rows: 1

   * - Attempt
     - Change
     - Result
   * - 1
     - Shared current limits per phase (a stack of short pfets, a full-drive nfet L 5) feeding both C-elements' direct and complementary devices, and a MIM from PD onto MUL
     - tt period 1.6 to 2.3 us; at ss one swap in 40 us, because the mid-supply pull-down still runs on an nfet at VDD/2 drive. Not kept.
   * - 2
     - Folded pairs through current mirrors in both phases, mirror gates kicked from PD, six-pfet stacks and nfet L 2 tails, per-side switches on the direct tails
     - Phase ratio within 2 at every level and corner; periods 0.8 to 1.1 us at tt, 10.7 to 13.5 us at ss, 0.18 to 0.2 us at ff. Not kept alone.
   * - 3
     - Attempt 2 with a five-stage tapered trip chain, a faster MCswap driver, no kick onto MUL, and the two-speed output stage
     - Periods 0.7 to 0.9 us at tt, 8.5 to 11.9 us at ss (chain 1.3 to 2 us, t_D 0.6 to 0.7 us at ss); 232 and 190 nW at tt. At 10% of supply the input stage has almost no gain, so the level bench at tt gives no figure (design review V1). Not kept.
   * - 4
     - Attempt 3 with the pfet tails made as pfet mirrors of nfet L 2 limiters, whose ss to tt spread is 9 rather than 19
     - Periods 6.4 to 11 us at ss, but 690 to 760 nA from the supply at tt (345 to 380 nW, above the power row). Not kept.

The ss period stays above what the benches' windows hold in every attempt, so the gbw, overshoot, stability, static_error, psrr, ripple, follow and startup rows give no figure at ss. The two limits are the sense stage of the trip chain, which carries about 0.5 nA near its trip point at ss, and the nfet-driven edges of the MCswap driver, both 15 to 20 times slower at ss than at tt while the power row caps the tt speed.

Stability at 90% of supply on the drawn core
--------------------------------------------

On the drawn core the falling 10 mV step at 90% of supply and 15 pF overshoots by 32.49%, against 1.37% on the schematic, while the 10% step gives 0.4318%. At 90% the pull-up phase is the slow one, and each millivolt of error gives about 40 ns between the MULB crossings. With the output nfet carrying about 0.75 uA at OUT = 90%, a single DN packet moves OUT by about twice the error on 15 pF. doc/notes/08-stability-on-the-drawn-core.rst has the runs.

Each attempt was applied in blocks/ and in the size table of layout/rotor_ota.tcl, and ``make layout`` with ``signoff run signoff/rotor_ota.toml`` ended in SIGNOFF PASS every time. The figures come from ``signoff sim signoff/rotor_follower.toml step --corner tt --samples 0 -j 3`` and the same command with ``level`` and ``static``, on the extracted core. Attempt 2 ran ``static`` with ``-j 1`` and ``level`` with ``-j 2``, and attempt 3 ran ``step`` with ``-j 2`` and ``static`` with ``-j 1``, beside each other. The drawn core as committed gives 11.18 kHz, 2.234% and 0.1938% at 15 and 150 pF, stability 0.4318% and 32.49%, and a static error of 0.7857 mV (same commands). ``level`` at ff and ``supply`` at tt were not run, since no attempt was a candidate.

.. list-table::
   :header-rows: 1

   * - Attempt
     - Change
     - Result at tt
   * - 1
     - Output nfet XMNO W 2.5 to W 1.2 (L 0.5), half the DN charge per packet at every level
     - Stability 0.4437% and 1.575%; 6.51 kHz, 2.556% and 0.1962% at 15 and 150 pF. Level 5.504, 0.02175 and 3.551 mV, 41.1 nW. Static error 5.136 mV (5.0556, -0.0803 and -0.3082 mV at 10%, 50% and 90%). Not kept, because the static error row is missed.
   * - 2
     - Attempt 1 with the decoder's MULBP and MULBN complements doubled (XMP1 and XMP2 W 0.84, XMN1 and XMN2 W 2), so that MULBNN trims less off the DN pulse at 10%
     - Stability 0.4576% and 1.536%; 6.335 kHz, 2.507% and 0.193%. Level 4.938, 0.02076 and 3.416 mV, 41.86 nW. Static error 4.586 mV (4.5053, -0.0810 and -0.2405 mV). Not kept, for the static error.
   * - 3
     - Attempt 2 with XMNO at W 1.8
     - Stability 0.4528% and 1.408%; 9.76 kHz, 2.301% and 0.2012%. Level 4.755, 0.01936 and 3.416 mV, 41.83 nW. Static error 4.591 mV (4.5054, -0.0852 and -1.7658 mV). Not kept, for the static error.

Every attempt meets the stability row with a wide margin, and every one moves the output at 10% of supply from 0.70 mV to 4.5 to 5.1 mV above the input in the static bench. The lower dead zone at 10% is about 5 mV wide on the drawn core as committed too. Its 0.70 mV comes from the large DN packets of the W 2.5 nfet carrying OUT deep into that zone on its way down, and any smaller packet leaves OUT at the zone's upper edge. The two rows therefore cannot both be met by the output nfet alone. The 10% dead zone has to narrow first, through a shorter lower-path pulse loss or a longer pull-down ramp at 10%, before the nfet can be cut.

Follower error at ff
--------------------

At ff the first cut's follower rests 51.3 mV off at 10% of supply (signoff run of the CI configuration). Finding R12 put this on the large smallest charge packet and the output pfet's leakage. The runs behind attempts 2 to 7 show that the larger part is the input stage. At 10% of supply the pull-down runs on the complementary pfet, and at ff that pfet is stronger than the L 6 limiter it shares with the direct nfet, so near the trip point the limiter sets the current and the differential gain falls to about 1 /V. The dead zone is then about 40 mV wide on the lower side, and OUT, coming down from mid-supply, stops at its upper edge. doc/notes/07-follower-at-ff.rst has the runs.

Attempts 2 to 7 were judged on the schematic with estimated wire loads, before the core was drawn, each with the change applied in blocks/, by ``signoff sim signoff/rotor_follower.toml level --corner ff --samples 0 -j 3`` and, where given, the same command with ``level``, ``step``, ``static`` or ``supply`` at ``--corner tt``. The landed core gives 51.28, 6.493 and 9.845 mV at 10%, 50% and 90% of supply at ff, and at tt 3.186, 0.0164 and 2.448 mV with 35.2 nW at most (level), 11.1 kHz and 9.09% at 15 pF (step), 0.483% and 1.37% at 10% and 90% of supply (stability).

.. list-table::
   :header-rows: 1

   * - Attempt
     - Change
     - Result
   * - 1
     - The revision's two-speed output stage (small devices for every pulse, large ones turned on late through a weak nfet L 4) in place of the first cut's
     - 77.3 mV at 10% and 15.8 mV at 50% of supply at ff, and not settled at 90%; 4.07 mV and 37.1 nW at tt (level bench through ``signoff sim signoff/rotor_follower.toml level`` at tt and ff on a copy of the project). Not kept.
   * - 2
     - Decoder's DN pull-up stack (XMP7 to XMP9) widened from W 0.42 to W 1.26, to shorten the lower path's pulse loss
     - ff: 36.03, 6.063 and 9.804 mV. tt: 2.458, 0.0165 and 2.397 mV, 35.8 nW; 10.89 kHz, 14.0% at 15 pF, stability 0.488% and 1.32%. The falling step at 15 pF overshoots more. Not kept.
   * - 3
     - Attempt 2 with the C-element's pull-down limiter XMNS at L 2 instead of L 6
     - ff: 9.73, 3.894 and 8.835 mV. tt: 2.411, 0.0156 and 2.393 mV, 36.3 nW; 12.65 kHz, 17.9% at 15 pF, stability 0.519% and 32.8%. The stronger limiter also speeds the 90% pull-down, and the 90% step rings. Not kept.
   * - 4
     - Decoder as built; the complementary pfet XMPX gets its own limiter, nfet W 0.42 L 2 (XMNSX, one more device in each C-element), and XMNS L 6 keeps the direct nfet alone
     - ff: 30.03, 6.551 and 7.814 mV. Not run at tt. Not kept.
   * - 5
     - Attempt 4 with XMNSX at L 1
     - ff: 14.32, 6.49 and 9.841 mV. tt: 3.06, 0.0197 and 2.456 mV, 38.0 nW; 10.59 kHz, 11.7% at 15 pF, stability 0.497% and 0.403%. Not kept, because the 15 pF overshoot and the gain-bandwidth are worse than the landed core's.
   * - 6
     - Attempt 4 with XMNSX at L 0.5
     - ff: 21.33, 4.196 and 9.962 mV. tt: 10.89 kHz, 8.87% at 15 pF, stability 0.519% and 1.36%; level not run at tt. Not kept.
   * - 7
     - Attempt 4 with XMNSX at L 0.75
     - ff: 18.24, 5.332 and 7.786 mV, so the follow row holds at ff. tt: 3.067, 0.0190 and 2.456 mV, 38.0 nW; 10.55 kHz, 9.87% at 15 pF, stability 0.480% and 1.32%; static error 2.989 mV, PSRR 45.21 dB. At ss the level bench still gives no figure (no whole period in its window). Not kept, because the gain-bandwidth (10.55 against 11.1 kHz) and the 15 pF overshoot (9.87% against 9.09%) are slightly worse than the landed core's. The netlist is at commit 84e7d9d.
   * - 8
     - Attempt 7 on the drawn core: XMNSX added to both C-elements in layout/rotor_ota.tcl (82 devices, DRC clean and LVS matched by ``signoff run signoff/rotor_ota.toml``), every row on the extracted netlist
     - ff: 35.09, 6.272 and 12.43 mV, against 55.8, 6.331 and 12.49 mV for the drawn core without XMNSX. tt: 5.279, 0.0246 and 3.454 mV, 44.2 nW (5.316, 0.0188 and 3.552 mV, 41.1 nW without); 8.91 kHz, 4.71% at 15 pF, stability 0.404% and 68.3% (11.18 kHz, 2.23%, 0.432% and 32.5% without). Same commands on the drawn core. The follow row still misses at ff and the 90% step at tt rings harder, so not kept.
   * - 9
     - Attempt 8 with the decoder's DN pull-up stack (XMP7 to XMP9) at W 1.26, as in attempt 2, on the drawn core (82 devices, ``signoff run signoff/rotor_ota.toml`` ended SIGNOFF PASS)
     - ff: 32.35, 3.875 and 12.7 mV. tt: 4.472, 0.0241 and 3.44 mV, 44.9 nW; 8.96 kHz, 11.0% at 15 pF and 0.174% at 150 pF, stability 0.404% and 44.9% (``signoff sim ... level --corner ff``, ``level --corner tt`` and ``step --corner tt``, ``--samples 0 -j 5``, on a copy of the project). The follow row still misses at ff, so not kept.

With its own limiter on the complementary pfet the follow row holds at ff (attempt 7), but every limiter strong enough for that costs a few percent of gain-bandwidth at tt and moves the 15 pF overshoot. The overshoot moves by up to 3% between attempts 5, 6 and 7 with no trend in the limiter's length, since one charge packet is about 1 mV on 15 pF, so the 15 pF figure resolves the change only to about a packet.

Static error at tt
------------------

The landed core gives 3.151 mV at tt, with the output resting 3.04 mV off at 10% of supply (signoff run of the CI configuration). The cause is the same lower dead zone at 10% as at ff, narrower at tt.

On the drawn core the figure is 0.7857 mV, with 0.6965, -0.0892 and -0.1553 mV at 10%, 50% and 90% of supply (``signoff sim signoff/rotor_follower.toml static --corner tt --samples 0 -j 3``). The row is met, but only because OUT lands deep inside the 10% dead zone (attempts 2 to 4 below, and doc/notes/08-stability-on-the-drawn-core.rst).

.. list-table::
   :header-rows: 1

   * - Attempt
     - Change
     - Result
   * - 1
     - Attempt 7 of the follower error at ff (XMNSX W 0.42 L 0.75 on the complementary pfet)
     - 2.989 mV, with 2.909, -0.081 and -0.444 mV at 10%, 50% and 90% of supply (``signoff sim signoff/rotor_follower.toml static --corner tt --samples 0 -j 3``). Met, but not kept, for the step figures above.
   * - 2
     - Stability attempt 1 on the drawn core (XMNO W 1.2)
     - 5.136 mV, with 5.0556, -0.0803 and -0.3082 mV at 10%, 50% and 90%. Not kept.
   * - 3
     - Stability attempt 2 (XMNO W 1.2 and the decoder's complements doubled, to shorten the lower path's pulse loss at 10%)
     - 4.586 mV, with 4.5053, -0.0810 and -0.2405 mV. Not kept.
   * - 4
     - Stability attempt 3 (stability attempt 2 with XMNO W 1.8)
     - 4.591 mV, with 4.5054, -0.0852 and -1.7658 mV. Not kept.

Attempts 2 to 4 are judged on the drawn core with the commands given under "Stability at 90% of supply on the drawn core".

Trip chain delay on the drawn core
----------------------------------

The first trip stage sets most of the chain delay. At the trip point its nfet and its L 1 pfet carry the same few nA, so n1 moves only as fast as MUL runs past the trip point, and n1 also carries the gate of the second stage's L 1 pfet (about 3.5 fF). We tried to lighten n1 and n2 and speed up the later stages without moving the trip point, because a higher trip point starved the pull-up at 90% of supply in earlier attempts.

Each attempt was applied in blocks/trip_inverter.spice and in the layout script's size table, then checked with ``make layout`` and ``signoff run signoff/rotor_ota.toml``, and after ``make extracted`` judged with ``make -C design chain``. The drawn core gives 379 ns to 1.32 us at tt, 5.47 to 128 us at ss and 28.6 to 45.9 ns at ff (pull-up and pull-down means, design/results/chain.md).

.. list-table::
   :header-rows: 1

   * - Attempt
     - Change
     - Result
   * - 1
     - Second stage pfet L 0.35 and nfet L 0.15, third stage pfet L 0.35 and nfet W 1 L 0.25
     - On a lone trip_inverter driven by a 0.1 V/us ramp at tt the delay fell from 661 to 363 ns (MUL rising) and from 749 to 629 ns (MUL falling), and at ss on 2 mV/us from 31.7 to 17.9 us rising. The layout script refuses it, because the shorter slots move the risers below (PD and cep.up 0.08 um apart). Every size that shortens the second stage's slot, or the third stage's below L 0.5, fails the same way. Not kept.
   * - 2
     - Second stage nfet L 0.15, third stage nfet W 1 L 0.25 (slot lengths unchanged)
     - The chain got 3 to 8% faster on the pull-up and 1 to 16% slower on the pull-down (ss 10% pull-down 128 to 149 us), because the shorter nfet lowers the second stage's trip point. ``signoff run signoff/rotor_ota.toml`` fails DRC (nsdm.1 beside the third stage's nfet, and met3.2 spacing 3 um either side of the axis). Not kept.
   * - 3
     - Third stage nfet W 1 L 0.25 only
     - tt 385 ns to 1.22 us, ss 5.24 to 117 us, ff 27.2 to 41.2 ns (means). That is 4 to 9% faster on most rows and 2% slower on the pull-up at 10%. ``signoff run signoff/rotor_ota.toml`` fails DRC (nsdm.1, 0.38 um nsdm spacing, beside the narrower nfet). Not kept.
   * - 4
     - Attempt 1's second stage (pfet L 0.35, nfet L 0.15) and third-stage pfet L 0.35, third-stage nfet kept at W 2 L 0.5, with gaps of 0.325 um either side of the second stage's slot in the core row so that the other slots keep their places
     - ``signoff run signoff/rotor_ota.toml`` ends SIGNOFF PASS (with the third-stage nfet at L 0.25 it failed nsdm.1 beside the axis). At tt: level 5.957, 0.0179 and 4.631 mV, 44.4 nW; 11.24 kHz, 6.01% at 15 pF and 0.174% at 150 pF; stability 1.59% at 90%, and no figure at 10%, where the falling 15 pF step moves the output by only 4.74 mV for 10 mV (``signoff sim signoff/rotor_follower.toml level`` and ``step --corner tt --samples 0``, on a copy of the project). The chain run, offset and ff were not run. Not kept, because the stability row loses its tt figure.

The level, step and offset benches were not run for attempts 1 to 3, since none of them gives a core that passes DRC. Attempt 4 places the faster second stage, but the lower dead zone at 10% of supply grows with it.

Second revision: loop times on full-drive current
-------------------------------------------------

Every attempt below is judged by the running core's open-loop transfer (``make -C design transfer``, design/transfer.py) at tt, ss and ff on the schematic with estimated wire loads, and the kept ones also by the level bench at tt (``signoff sim signoff/rotor_follower.toml level --corner tt --samples 0``). Each judge run is kept as design/results/transfer_NAME.md with its netlist fingerprint. The rows that the first cut leaves open at ss and ff are the ones these attempts aim at: gbw, overshoot, stability, static_error, psrr, follow and startup need a loop period at ss of 7 us or less to give a figure at all, and the dead zone and offset need the decoder to pass every pulse.

.. list-table::
   :header-rows: 1

   * - Attempt
     - Change
     - Result
   * - 1
     - Input stage (a), body-driven pairs on full-drive tails, with the trip chain, t_D element and output stage on short devices (doc/notes/12-candidate-body.rst)
     - T0 at ss 17.1 to 18.3 us (first cut 90 to 282 us), gm at ss 0.23 to 0.75 uS, dead zone 2.4 to 14.3 mV; meets INP current and f0 at ff and supply at tt. Level bench at tt 5.94, 1.77 and 1.48 mV at 74 to 77 nW. Kept.
   * - 2
     - Input stage (b), boosted input rail (doc/notes/13-candidate-boost.rst)
     - T0 at ss 16.2 to 21.8 us, supply at tt 412 to 485 nA, INP current at ff 8 to 11 nA, no start at ss from VB preset to VDD. Not kept.
   * - 3
     - Input stage (c), gate-driven pairs split by level (doc/notes/14-candidate-split.rst)
     - T0 at ss 14.9 to 22.2 us, supply at tt 336 to 469 nA, 10% pairs in triode at ff. Not kept.
   * - 4
     - Attempt 1 with each pair's gates driven from a buffered copy of PD, so the idle pair is off, and two pull-up switches in series with their wells on MUL (findings S5 and S1)
     - At tt gm rises from 2.47/1.61 to 5.91/5.48 uS at 10% and at ff 10% from 0.64/0.08 to 13.2/14.3 uS (CORNERS=tt,ff transfer run on commit 879f2f4). Supply with EN low at ff and 10% falls from 1.67 to 1.00 uA (hand-run deck). INP current at ff 90% rises to 3.65 nA against 3 nA. Kept.
   * - 5
     - Trip chain on precharged detectors, a body-tied sense nfet for a rising MUL and a short pfet for a falling one, into a set-reset latch (doc/notes/16-precharged-trip-chain.rst)
     - T0 at ss 5.6 to 6.0 us, met, but both detectors answer as a phase starts at tt and ff, so gm falls to about 0.04 uS at tt and the level bench at tt gives 177.5 mV at 10%. Supply at tt 436 to 449 nA. Not kept.
   * - 6
     - State decoder on two race latches, one for each kind of phase, every pulse ending five gates after both MULB crossed (doc/notes/17-race-latch-decoder.rst)
     - Dead zone at most 0.46 mV at 8 of 9 points (1.53 mV at tt 10%), rho within 1.5 at 4 of 9, offset found at every point, level bench at tt 0.059, 0.26 and 0.31 mV at 105 to 113 nW (on attempt 1's blocks). The minimum packet is 4 to 98 fC against 6 fC. Kept.
   * - 7
     - Attempt 6 with output pfets W 10 for 0.24 uA at ss with OUT at 90%, and output nfet W 8
     - Meets the ss output floor but raises I_max at ff to 43 uA, the ff packets to 150 to 250 fC and gm x T0 at tt 10% to 48 pF. Not kept.

The period at ss is the open item. Attempts 1 to 4 and 6 run at 17 to 18 us there, because the trip chain answers MUL only after it has run far past the trip point, and attempt 5, which answers at once, loses the ordering of its two detectors between ss and tt. A chain whose two answer levels keep their order over corners, without a bias or a reference, is the next step.

Maximum time step of the step and model benches
-----------------------------------------------

Each attempt halves a bench's maximum time step once more at a bench and corner where the halving check of design/results/timestep.md fails or can't be judged, through ``signoff sim`` on the schematic with estimated wire loads (netlist fingerprint 159127a13d19), and compares every judged figure with a tenth of its row's limit. The runs are design/timestep.py's, kept as design/results/timestep_step_finer.md and timestep_model_finer.md (``make -C design timestep_step_finer`` and ``timestep_model_finer``).

.. list-table::
   :header-rows: 1

   * - Attempt
     - Ladder
     - Result
   * - 1
     - Every bench at its own step and half of it (5, 2.5 and 1.25 ns at ss, tt and ff; design/results/timestep.md)
     - Fails at step@tt (gbw at 150 pF 36.00 to 36.56 kHz against 0.2 kHz), step@ff (77.10 to 77.38 kHz, and the 15 pF overshoot at 10% of supply 4.40% to 0.39% against 1.5 points) and model@tt (parameter_change_pct 301.5% to 298.4% against 0.5 points); model@ff and thd@ff give no figure at either step.
   * - 2
     - step@tt at 1.25 and 0.625 ns, model@tt at 1.25 and 0.625 ns, model@ff at 0.625 and 0.3125 ns
     - step@tt fails: gbw 36.56 to 36.79 kHz (moves 0.23 kHz); its three 15 pF points pass. model@tt fails: parameter_change_pct 298.4% to 299.2% (0.8 points); gbw_error_pct 22.66% to 22.92% passes (0.26 of 2.5). model@ff still gives no figure: the far point carries 8275 nA where the branch line gives 7615 nA at 0.3125 ns, against 8268 and 7597 nA at 0.625 ns.
   * - 3
     - step@tt and model@tt at 0.3125 ns
     - step@tt fails on another figure: the 150 pF gbw settles (36.79 to 36.82 kHz, 0.03 kHz), but the 15 pF overshoot at 10% of supply rises from 4.869% to 15.32% (10.5 points against 1.5), all of it in the falling step (3.11% to 15.3%; the rising step 4.87% to 4.98%). model@tt: parameter_change_pct 299.2% to 299.3% (0.1 points) passes, but the transistor step ran past the characterisation's 1800 s ngspice time-out, so gbw_error_pct has a figure at 0.625 ns only and the halving fails.

The moves of the settling figures shrink by two to four times a halving (the 150 pF gbw at tt by 0.56, 0.23 and 0.03 kHz, parameter_change_pct by 3.1, 0.8 and 0.1 points), as an integration error of first to second order would. The 15 pF overshoot at 10% of supply does not: 4.50%, 5.27%, 4.87% and 15.32% at 2.5, 1.25, 0.625 and 0.3125 ns. The step bench reads the overshoot from the output averaged over each loop period, so a single period's excursion sets it; why that excursion changes with the step at 15 pF was not examined. At the finest step run it is over the stability row's 15%. The step bench at ff was not run at 0.3125 ns: a point at 0.625 ns took 75 to 90 minutes beside other runs, so one at 0.3125 ns would take about three hours against the bench's 150-minute time-out. The benches stay at 5, 2.5 and 1.25 ns at ss, tt and ff; the row ``timestep`` of signoff/pending keeps the five bench and corner pairs.
