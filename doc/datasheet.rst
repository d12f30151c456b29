rotor-follower datasheet
========================

rotor-follower buffers a resistive-bridge midpoint onto the 150 pF hold node of a slow ADC. It is a unity-gain follower built around a fully digital OTA: two Muller C-elements integrate the input difference on their MUL nodes, trip inverters turn the MUL crossings into logic edges, and the time between the two crossings (Δt) becomes on-time of a tri-state push-pull output stage. The MCswap driver swaps both C-elements between pull-up and pull-down once both have crossed, so the core oscillates by itself, and the equaliser joins the MUL nodes for the t_D window before each swap so that no MUL difference carries into the next phase. There is no bias current and no reference. The core is drawn (layout/rotor_ota.tcl), and the figures below come from its extracted netlist with capacitance only, unless a figure says otherwise.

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
     - high runs the buffer; low forces PD and EQ low and both output devices off, so OUT floats and the hold node keeps its charge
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

The specification rows with their figures at each corner are in the results table of the README, from ``signoff run signoff/rotor_follower.toml`` on the extracted core. In short, at tt and 150 pF the follower settles within 5.4 mV of its input at 10%, 50% and 90% of supply on 27 to 41 nW, with 11.2 kHz of gain-bandwidth, 45.1 dB of PSRR and 0.030 mV of ripple, and it starts in under 41 us from either preset. On the schematic with estimated wire loads the same rows gave 3.2 mV, 22 to 35 nW and 11.1 kHz.

At ss the loop period is about 185 us, so no averaging window of the benches holds ten whole periods, and every ss figure is missing. At ff the averaged output drifts across the dead zone and most of the benches' settling checks fail, except for start-up (29 us), ripple (0.98 mV), the 15 pF step (4.3% overshoot) and the follower error (56 mV at 10% of supply). Both are listed in signoff/pending with their reasons.

Curves
------

.. image:: follow_tt.png

The follower started at mid-supply with its input at 10%, 50% and 90% of supply, 150 pF, tt (period-averaged output, dotted lines are the inputs; level bench of the signoff run on the extracted core, drawn by ``make plots``). The output comes down to 10% more slowly than it rises to 90% because the output nfet is matched to the pfet at mid-supply and has less drain voltage near VSS.

.. image:: step_tt.png

10 mV steps at 188 us at mid-supply, tt, 15 pF and 150 pF (step bench of the signoff run on the extracted core). The bench runs the rising step and the falling step as two transients of the same part, each starting with the hold node at the input. The output stops 0.6 to 1.6 mV short of each step, which is the dead zone of the decoder at tt.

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

Noise
-----

No noise figure is given yet. ngspice has no periodic noise analysis and its devices are silent in a transient, so the figure will be an estimate from .noise with the input stage held at its trip point, and it will say so.

Limitations
-----------

- The offset before trim is 27.7 mV as mean minus three sigma of 16 of the 20 mismatch samples at tt (sigma 8.79 mV), against 20 mV; the other four samples run their loops too slowly for the bench's window. Node calibration removes a fixed offset, but with mismatch the offset also moves by tens of millivolts between 10%, 50% and 90% of supply (project row static_error_mismatch), which calibration at one level does not remove.
- The pull-up to pull-down slope ratio misses 1.5 at 7 of 9 points (design/results/slopes.md); at 90% of supply and tt it is 27.
- At 15 pF the step figures at tt move by one charge packet with small changes outside the core: the 90% step overshoots 6.0% in the CI configuration and 32.5% with the benches' kit cells taken from their SPICE netlists (doc/notes/08-stability-on-the-drawn-core.rst).
- I_ON at ss is 27 nA for the output pfet, far below the 0.23 uA that 2 kHz at 150 pF needs there.
