rotor-follower datasheet
========================

.. note::

   This datasheet describes the drawn first cut (gate-driven C-elements, layout/rotor_ota.tcl), whose figures it gives. blocks/ now holds the body-driven core of the second revision, which is not drawn yet; its figures are in the README and doc/notes/15-input-stage-choice.rst, and the datasheet is rewritten with its layout and model fit.

rotor-follower buffers a resistive-bridge midpoint onto the 150 pF hold node of a slow ADC. It is a unity-gain follower built around a fully digital OTA: two Muller C-elements integrate the input difference on their MUL nodes, trip inverters turn the MUL crossings into logic edges, and the time between the two crossings (Δt) becomes on-time of a tri-state push-pull output stage. The MCswap driver swaps both C-elements between pull-up and pull-down once both have crossed, so the core oscillates by itself, and the equaliser joins the MUL nodes for the t_D window before each swap so that no MUL difference carries into the next phase. There is no bias current and no reference. The core is drawn (layout/rotor_ota.tcl). Every figure below says whether it comes from the extracted netlist (capacitance only), the schematic or the averaged Verilog-A model, and names the run that made it.

Pins
----

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Description
   * - VDD
     - supply
     - 0.45 to 0.55 V, shared with sub-threshold logic
   * - VSS
     - ground
     -
   * - EN
     - input
     - high runs the buffer; low forces PD and EQ low and both output devices off. The core's leakage then moves OUT, fastest at ff (Hold with EN low below), so EN low does not hold the hold node
   * - INP
     - input
     - bridge midpoint, source impedance up to 100 kohm
   * - OUT
     - output
     - hold node, 15 to 150 pF

Operation
---------

While PD is low both C-elements charge their MUL node. The one whose input is lower crosses the trip point (about 0.23 V at tt) first, and until the other one crosses, MULBP and MULBN disagree and the decoder turns one output device on. When both MUL nodes are above the trip point the MCswap driver raises PD after t_D and the pull-down phase does the same in the other direction. With INP above OUT, MULN leads going up and MULP leads going down, so MULBP high with MULBN low always means "raise OUT" and the decoder needs no phase input.

At tt the loop runs at about 280 kHz open loop (3.58 us period, design/results/carried.md), t_D is 111 ns for the rising PD edge and 158 ns for the falling one (design/results/tdelay.md), and the equaliser removes all but 3% of a MUL difference from one phase to the next (design/results/carried.md). These design runs simulate the blocks with the layout's wiring lumped on the loop nets. The trip chain adds 0.5 to 0.75 us of delay on the slow MUL ramp, so MUL swings about 150 mV at mid-supply and 220 to 250 mV at 10% and 90% of supply, more than slope times t_D (design/results/slopes.md).

Characteristics
---------------

The transistor figures come from ``signoff run signoff/rotor_follower.toml`` on a clone of commit 7c58f48, on the extracted core, and the CI run of the final commit gives the same figures. The schematic column is the CI run of commit 7aaeab9, before the core was drawn, with estimated wire loads. The model figures come from the averaged model fitted at the same corner: gain-bandwidth from the model bench (``signoff sim signoff/rotor_follower.toml model --corner tt,ss,ff``), the follower error from ``make linearity`` (model/results/linearity.md), PSRR as 20 log(1/ks) from the fitted supply term, and THD from the thd bench of the signoff run. tt is 0.5 V and 27 C, ss 0.45 V and 0 C, ff 0.55 V and 70 C. A dash is a run that gave no figure, and signoff/pending says why.

.. list-table::
   :header-rows: 1

   * - Row (limit)
     - tt, schematic
     - tt, extracted
     - tt, model
     - ss, extracted
     - ss, model
     - ff, extracted
     - ff, model
   * - Gain-bandwidth at 150 pF (at least 2 kHz)
     - 11.1 kHz
     - 11.17 kHz
     - 11.94 kHz
     - \-
     - 0.74 kHz
     - \-
     - \- (the 10 mV step stays inside the dead zone)
   * - Overshoot, 15 and 150 pF (at most 15%)
     - 9.09%, 0.156%
     - 0.320%, 0.194%
     - none (first order)
     - \-
     -
     - 4.27%, -
     -
   * - Overshoot at 10% and 90% of supply, 15 pF (at most 15%)
     - 0.483%, 1.37%
     - 0.432%, 6.00%
     -
     - \-
     -
     - \-
     -
   * - Follower error at 10%, 50%, 90%, 150 pF (at most 20 mV)
     - 3.19 mV (worst)
     - 5.32, 0.019, 3.55 mV
     - 4.04, 0.06, 0.01 mV falling; 0.17, 1.63, 2.71 mV rising
     - \-
     - 0.32 to 2.86 mV
     - 55.8, 6.33, 12.49 mV
     - 34.7, 5.0, 14.4 mV falling; 34.4, 15.6, 25.2 mV rising
   * - Static error, 15 pF (at most 3 mV)
     - 3.151 mV
     - 1.317 mV
     -
     - \-
     -
     - \-
     -
   * - PSRR, 150 pF (at least 34 dB)
     - 45.24 dB
     - 45.13 dB
     - 55 dB
     - \-
     - 26 dB
     - \-
     - 12 dB
   * - Ripple, 150 pF (at most 2 mV)
     - 0.0242 mV
     - 0.0300 mV
     - not modelled
     - \-
     -
     - 0.984 mV
     -
   * - Power, worst of 10%, 50%, 90% (at most 300 nW at tt)
     - 35.18 nW
     - 41.09 nW
     - not modelled
     -
     -
     - 757 to 838 nW
     -
   * - Start-up, presets 0 and 1 (at most 250 us)
     - 26.76, 28.2 us
     - 38.73, 40.87 us
     -
     - \-
     -
     - 28.48, 28.74 us
     -
   * - THD, 20 Hz at 80% swing (stretch, at most 1%)
     -
     -
     - 0.69%
     -
     - 1.61%
     -
     - 6.79%

The model's follower error is read from a slow ramp, so it has two values at each level: the output rests at the upper edge of the dead zone when it comes from below and at the lower edge when it comes from above. The transistor benches start the hold node at mid-supply, so at 10% they come from above and at 90% from below. At ss no transistor bench gives a figure, because the loop period of about 185 us leaves no ten whole periods in an averaging window, and at ff most benches find the output still drifting across the dead zone before their windows. The offset and the mismatch rows are in the Limitations below.

Averaged model
--------------

model/rotor_ota_avg.va is a Verilog-A model of rotor_ota, compiled with OpenVAF, that gives the output current averaged over whole MCswap periods. It has the same ports as the core (VDD, VSS, EN, INP, INN, OUT), so a user can put it in place of rotor_ota in a sensor front end, where a 20 Hz signal is far beyond what a transistor run can reach. With x = V(INP) − V(INN) − ks (V(VDD) − vdd0), the core sources::

    i_lin = gmp · s(x − vp) − gmn · s(vn − x),    i = ion · tanh(i_lin / ion),    I(OUT) = i − go (V(OUT) − V(INN))

where s(z) is z above zero and zero below it, rounded over 20 uV so that the simulator sees a smooth curve, and ion is ion_p for a sourced current and ion_n for a sunk one. Between vn and vp neither output device fires, which is the dead zone that the transistor runs show, and the two branches beyond it have their own gm. The edges and gm are fitted at 10%, 50% and 90% of supply and follow the input level V(INN)/V(VDD) on a quadratic through those three points (gm in its logarithm, so it stays positive). EN low sets the current to zero. The model uses no event, timer or delay, only continuous functions.

The model bench of ``signoff run`` (model/bench.py) fits the parameters at each corner on the extracted core. It holds OUT and INN with sources at 10%, 50% and 90% of supply and drives INP through 100 kohm, then averages the current into the OUT source over whole PD periods, the first period dropped. At each level it walks outwards from zero input difference in both directions (4, 8, 16 mV and so on, within the rails) until the current grows like a branch, and fits each branch's edge and gm to two points on it. Two far points at 30% of the supply away from mid-supply set ion, a 20 mV supply step sets ks and a 20 mV step of OUT sets go. The bench then runs the model and the extracted transistors as followers on the same 10 mV step at mid-supply into 150 pF, and prints the difference of their gain-bandwidths (row model_gbw), and the largest change of the fitted gm and ion against model/parameters.csv (project row model_parameters, at most 5%). model/parameters.csv is written by ``make model_parameters`` from that bench's fits, so a change of the core that moves the model fails CI until the file is made again. The thd bench fits the same parameters again at its own corner before it runs the model, because the benches share no results.

.. list-table:: Fitted parameters (model/parameters.csv, model bench of ``signoff sim signoff/rotor_follower.toml model --corner tt,ss,ff``)
   :header-rows: 1

   * - Parameter
     - tt
     - ss
     - ff
   * - vp at 10%, 50%, 90% (mV)
     - 0.17, 1.66, 2.72
     - -0.61, -1.04, 2.46
     - 29.6, 15.5, 28.0
   * - vn at 10%, 50%, 90% (mV)
     - -4.15, 0.05, -0.02
     - 0.98, 1.15, 0.71
     - -44.0, -5.31, -14.7
   * - gmp at 10%, 50%, 90% (uS)
     - 4.70, 11.6, 4.39
     - 0.542, 0.454, 0.127
     - 1.50, 25.4, 6.61
   * - gmn at 10%, 50%, 90% (uS)
     - 2.79, 10.6, 8.77
     - 0.848, 1.37, 0.687
     - 17.9, 17.9, 21.9
   * - ion_p, ion_n (nA)
     - 718, 756
     - 24.6, 70.7
     - 3240, 2698
   * - ks (mV/V)
     - -1.7
     - 52.2
     - -249
   * - go (nS)
     - 46.3
     - 1.61
     - 604

At ss vp lies below vn at 10% and 50% of supply: both branches carry current around zero input, so the pull-up and the pull-down overlap there instead of leaving a dead zone. At ff the pull-down at 10% of supply finds no current up to the lower end of the input range (-44 mV), so its edge is put there and its gm is taken from mid-supply, and the model bench says so in its log. The same 10% lower edge is what holds the transistor follower 55.8 mV above its input at ff.

Model against transistors: at tt the model gives 11.94 kHz and the extracted transistors 11.08 kHz on the same step (7.7%, within the row's 25%). At ss the model gives 0.74 kHz and the transistors give no figure, and at ff the fitted dead zone (5.3 mV below to 15.5 mV above the input) is wider than the step, so neither moves by it. The model leaves out the supply current, the ripple of the individual charge packets, the EN-low leakage and the start-up.

Curves
------

.. image:: linearity.png

Follower error over the input range on the averaged model at tt, ss and ff, 150 pF, from a ramp of 2% to 98% of the supply in 1 s and back (``make linearity``, model/results/linearity.md). Each corner gives a rising and a falling curve, the two edges of the dead zone. Below 10% and above 90% the model extrapolates its three fitted levels.

.. image:: follow_tt.png

The follower started at mid-supply with its input at 10%, 50% and 90% of supply, 150 pF, tt, extracted (period-averaged output, dotted lines are the inputs; level bench of the signoff run, drawn by ``make plots``). The output comes down to 10% more slowly than it rises to 90% because the output nfet is matched to the pfet at mid-supply and has less drain voltage near VSS.

.. image:: step_tt.png

10 mV steps at 188 us at mid-supply, tt, 15 pF and 150 pF, extracted (step bench of the signoff run). The bench runs the rising step and the falling step as two transients of the same part, each starting with the hold node at the input. The output stops 0.6 to 1.6 mV short of each step, which is the dead zone of the decoder at tt.

.. image:: model_step_tt.png

The same rising step at 150 pF and tt on the averaged model and on the extracted transistors (model bench of the signoff run). EN is driven through 10 kohm here, where the step bench uses a kit inverter.

.. image:: offset_histogram.png

Offset before trim over 200 fixed-seed mismatch samples at tt and 15 pF, extracted (``make mismatch_200``, design/results/mismatch_200.csv). Only the 134 samples that give a figure are shown: the other 66 run fewer than ten whole loop periods in the 70 us window.

.. image:: supply_tt.png

A 20 mV supply step at 188 us with the input at mid-supply, 150 pF, tt, extracted (supply bench of the signoff run). The settled output moves by about 0.11 mV, which the row reads as 45.1 dB.

.. image:: ripple_tt.png

The hold node at 150 pF over the last 40 us of the ripple bench at tt, extracted, while the kit's inverter chain on the same supply toggles at 100 kHz (grey). The 0.03 mV peak to peak is mostly the buffer's own charge packets.

.. image:: startup_tt.png

Start-up at tt with every inner node preset to VSS or to VDD and the hold node at the input, 150 pF, extracted (startup bench of the signoff run). PD runs from the first microsecond in both cases, and the output settles within 0.05 mV of where it started.

.. image:: thd_tt.png

Harmonics of the output for a 20 Hz sine from 10% to 90% of the supply into 150 pF on the averaged model at tt, from two whole cycles (thd bench of the signoff run, which ``make thd`` runs on its own). The odd harmonics come from the dead zone, which the output crosses twice a cycle, and the even ones from the difference between the 10% and 90% edges. The THD is 0.69% at tt, 1.61% at ss and 6.79% at ff.

Noise
-----

The input noise is an estimate, because ngspice has no periodic noise analysis and its devices are silent in a transient. We stop the loop and run .noise on both C-elements held where they decide, with PD at the level of one phase and both MUL held at the trip point of their trip inverter. INP and INN sit at 10%, 50% and 90% of supply, and INP is driven through 100 kohm. The noise is read as the short-circuit current difference into the two holding sources and referred to INP, and the trip inverters' own noise at MUL is added through the running core's slope and gain (``make -C design noise``, design/results/noise.md, blocks with the layout's wiring lumped on the loop nets).

Integrated from 1 Hz to the noise bandwidth of the follower at 150 pF (18.7 kHz at tt, 1.5 kHz at ss, 140 kHz at ff), the worse of the two phases gives 0.125 mV rms at mid-supply and tt, and 0.32 and 0.57 mV at 10% and 90% of supply. At ss it gives 0.15 to 0.48 mV rms, and at ff 0.16 to 1.35 mV rms. This is above the error budget's allotment of 0.1 mV rms (0.3 mV at three sigma) at every corner and level. Most of it is 1/f noise of the small C-element devices, which at tt and mid-supply gives 23 uV/√Hz at 1 Hz and 0.69 uV/√Hz at 10 kHz. The trip inverters add up to half of the noise power at some points, and the 100 kohm source resistor (40.7 nV/√Hz at 27 C, checked against 4kTR in every run) adds less than 3%. The estimate leaves out the noise that the loop's own sampling folds into the band, and the noise of the decoder, the MCswap driver, the output stage and the hold node.

Hold with EN low
----------------

With EN low the loop stops, both MUL nodes park at VDD and OUT is left to the output devices' leakage. On 150 pF the hold node drifts up by about 0.1 mV per ms at tt, by under 0.003 mV per ms at ss and by 9 to 16 mV per ms at ff, where the output pfet leaks most (``make -C design droop``, design/results/droop.md, blocks with the layout's wiring lumped on the loop nets). The core then draws 3.1 nA at tt, 26 pA at ss and 259 nA at ff.

.. list-table::
   :header-rows: 1

   * - Corner
     - Droop at 10%, 50%, 90% of supply, 150 pF
     - Supply current
   * - tt (0.5 V, 27 C)
     - +0.10, +0.08, +0.05 mV/ms
     - 3.1 nA
   * - ss (0.45 V, 0 C)
     - +0.003, 0.000, -0.003 mV/ms
     - 26 pA
   * - ff (0.55 V, 70 C)
     - +15.8, +13.9, +8.7 mV/ms
     - 259 nA

Layout
------

.. image:: layout.png

rotor_ota as drawn by layout/rotor_ota.tcl on the kit's device generators (``make layout``, picture by ``make layout_png``). The core rows are at the top, with the two C-elements and their trip inverters mirrored about the vertical axis and the equaliser's transmission gate on it, then the MCswap driver rows and the decoder and output stage rows with the t_D element's MIM. ``signoff run signoff/rotor_ota.toml`` finds no DRC violation, matches 81 devices and 6 ports in LVS, and gives 2092 um2 and 230 fF of wiring capacitance.

Limitations
-----------

- The loop runs too slowly at ss for the benches' averaging windows (a period of about 185 us), so no transistor row gives a figure there, and at ff the follower rests up to 55.8 mV off at 10% of supply. doc/attempts.rst records the attempts on both.
- The offset before trim is 27.7 mV as mean minus three sigma of 16 of the 20 mismatch samples at tt (sigma 8.79 mV), against 20 mV; the other four samples run their loops too slowly for the bench's window. Node calibration removes a fixed offset, but with mismatch the offset also moves by tens of millivolts between 10%, 50% and 90% of supply (project row static_error_mismatch), which calibration at one level does not remove.
- The noise estimate is above the error budget's allotment of 0.1 mV rms at every corner and level (0.125 mV at tt and mid-supply, up to 1.35 mV at ff).
- The pull-up to pull-down slope ratio misses 1.5 at 7 of 9 points (design/results/slopes.md); at 90% of supply and tt it is 27.
- At 15 pF the step figures at tt move by one charge packet with small changes outside the core: the 90% step overshoots 6.0% in the CI configuration and 32.5% with the benches' kit cells taken from their SPICE netlists (doc/notes/08-stability-on-the-drawn-core.rst).
- At ss the output devices give 16.6 nA (MPO with OUT at 90%) and 57.7 nA (MNO with OUT at 10%), far below the 0.23 uA that 2 kHz at 150 pF needs there (design/results/tdelay.md).
- The averaged model is compared with the transistors only at tt, where both give a gain-bandwidth. It has no supply current, charge-packet ripple, EN-low leakage or start-up.
