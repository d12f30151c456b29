rotor-follower datasheet
========================

rotor-follower buffers a resistive-bridge midpoint onto the 150 pF hold node of a slow ADC. It is a unity-gain follower built around a fully digital OTA: two Muller C-elements integrate the input difference on their MUL nodes, trip inverters turn the MUL crossings into logic edges, and the time between the two crossings (Δt) becomes on-time of a tri-state push-pull output stage. The MCswap driver swaps both C-elements between pull-up and pull-down once both have crossed, so the core oscillates by itself, and the equaliser joins the MUL nodes for the t_D window before each swap so that no MUL difference carries into the next phase. There is no bias current and no reference. All figures below come from the schematic with junction areas and estimated wire loads; there is no layout yet.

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

At tt the loop runs at about 320 kHz open loop (3.09 us period, design/results/carried.md), t_D is 102 ns for the rising PD edge and 136 ns for the falling one, and the equaliser removes all but 2% of a MUL difference from one phase to the next (the same file). The trip chain adds 0.5 to 0.75 us of delay on the slow MUL ramp, so MUL swings about 150 mV at mid-supply and 220 to 250 mV at 10% and 90% of supply, more than slope times t_D (design/results/slopes.md).

Characteristics
---------------

The specification rows with their figures at each corner are in the results table of the README, from ``signoff run signoff/rotor_follower.toml``. In short, at tt and 150 pF the follower settles within 3.2 mV of its input at 10%, 50% and 90% of supply on 22 to 35 nW, with 11.1 kHz of gain-bandwidth, 45.2 dB of PSRR and 0.024 mV of ripple, and it starts in under 30 us from either preset.

At ss the loop period is about 150 us, so no averaging window of the benches holds ten whole periods, and every ss figure is missing. At ff the averaged output drifts across the dead zone and the benches' settling checks fail, except for start-up (37 us), ripple (1.0 mV) and the follower error (51 mV at 10% of supply). Both are listed in signoff/pending with their reasons.

Curves
------

.. image:: follow_tt.png

The follower started at mid-supply with its input at 10%, 50% and 90% of supply, 150 pF, tt (period-averaged output, dotted lines are the inputs; level bench of the signoff run, drawn by ``make plots``). The output comes down to 10% more slowly than it rises to 90% because the output nfet is matched to the pfet at mid-supply and has less drain voltage near VSS.

.. image:: step_tt.png

10 mV steps at 188 us at mid-supply, tt, 15 pF and 150 pF (step bench of the signoff run). The bench runs the rising step and the falling step as two transients of the same part, each starting with the hold node at the input. At 150 pF the output stops about 1 mV short of each step, which is the dead zone of the decoder at tt.

Hold with EN low
----------------

With EN low the loop stops, both MUL nodes park at VDD and OUT is left to the output devices' leakage. On 150 pF the hold node drifts up by about 0.1 mV per ms at tt, by under 0.003 mV per ms at ss and by 9 to 16 mV per ms at ff, where the output pfet leaks most (``make -C design droop``, design/results/droop.md, schematic). The core then draws 3.1 nA at tt, 26 pA at ss and 259 nA at ff.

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

Noise
-----

No noise figure is given yet. ngspice has no periodic noise analysis and its devices are silent in a transient, so the figure will be an estimate from .noise with the input stage held at its trip point, and it will say so.

Limitations
-----------

- The offset before trim is 49.4 mV as mean plus three sigma of 19 of the 20 mismatch samples at tt, against 20 mV; the twentieth sample runs its loop too slowly for the bench's window. Node calibration removes a fixed offset, but with mismatch the offset also moves by tens of millivolts between 10%, 50% and 90% of supply (project row static_error_mismatch), which calibration at one level does not remove.
- The pull-up to pull-down slope ratio misses 1.5 at 7 of 9 points (design/results/slopes.md); at 90% of supply and tt it is 30.
- I_ON at ss is 27 nA for the output pfet, far below the 0.23 uA that 2 kHz at 150 pF needs there.
