# rotor-follower

rotor-follower is a rail-to-rail unity-gain buffer for SKY130 that copies a resistive-bridge midpoint onto the 150 pF hold node of a slow ADC. It runs from a 0.45 to 0.55 V rail shared with sub-threshold logic, from 0 to 70 C, and draws no bias current and needs no reference. The core is a fully digital OTA after Fully-Digital Rail-to-Rail OTA (Toledo et al., IEEE Solid-State Circuits Letters, 2020, Section II): two Muller C-elements turn the input difference into a time difference, a decoder turns that time into on-time of a tri-state push-pull output, and the MCswap loop swaps the C-elements between pull-up and pull-down so the circuit oscillates by itself and the common mode cancels. Every device is nfet_01v8_lvt or pfet_01v8_lvt. The circuits are hand-written SPICE in blocks/, one block a file.

```
                 +-----------+ MULP  +----------+ MULBP
  INP ---------->| c_element |--+--->|   trip   |------+------------------+
  OUT ~~~~~~~~~~>|   (Xcep)  |  |    | inverter |      |                  |
                 +-----------+  |    +----------+   +--v-----------+   +--v------------+  UPB  +--------------+
                      ^ PD    [equaliser]<-- EQ ----|    mcswap    |   | state_decoder |------>| output_stage |--+--> OUT
                      |         |                   |    driver    |   |               |------>|  MPO   MNO   |  |
                      v PD      |                   +--^-----+-----+   +--^------------+  DN   +--------------+  |
                 +-----------+  |    +----------+      |     | PD         |                                      |
  OUT ---------->| c_element |--+--->|   trip   |------+-----|------------+                                      |
  INP ~~~~~~~~~~>|   (Xcen)  | MULN  | inverter | MULBN      +--> both C-elements                 hold node 15-150 pF
                 +-----------+       +----------+                                                                |
  OUT <----------------------------------------------------------------------------------------------------------+
```

Straight arrows are the direct input devices of each C-element and wavy ones the complementary devices, driven from the other input. EN gates the decoder and the MCswap driver.

| Pin | Direction | Description |
|---|---|---|
| VDD | supply | 0.45 to 0.55 V |
| VSS | ground | |
| EN | input | high runs the buffer, low stops the oscillation and leaves OUT high-impedance |
| INP | input | bridge midpoint, source impedance up to 100 kohm |
| OUT | output | hold node, 15 to 150 pF |

## Results

Figures from `signoff run signoff/rotor_follower.toml` on a clean clone of this commit (the CI run), all on the schematic (transistors with junction areas and estimated wire loads, no layout yet). tt is 0.5 V and 27 C, ss 0.45 V and 0 C, ff 0.55 V and 70 C. A dash is a run that gave no figure; the reason is in signoff/pending.

| Row | Limit | tt | ss | ff | Status |
|---|---|---|---|---|---|
| gbw, 150 pF | at least 2 kHz | 11.1 kHz | - | - | open (ss, ff) |
| overshoot, 15 and 150 pF | at most 15% | 9.09%, 0.156% | - | - | open (ss, ff) |
| stability, 15 pF at 10% and 90% | at most 15% | 0.483%, 1.37% | - | - | open (ss, ff) |
| static_error, 15 pF | at most 3 mV | 3.151 mV | - | - | open |
| offset, 20 samples at tt | within 20 mV | - (19 samples: mean 2.0, sigma 15.8, mean plus three sigma 49.4 mV) | | | open |
| psrr, 150 pF | at least 34 dB | 45.24 dB | - | - | open (ss, ff) |
| ripple, 150 pF | at most 2 mV | 0.0242 mV | - | 0.998 mV | open (ss) |
| power, tt only | at most 300 nW | 35.18 nW (worst of 10, 50, 90%) | | | met |
| follow_tt, 150 pF | at most 20 mV | 3.186 mV (worst of 10, 50, 90%) | | | met |
| follow, 150 pF | at most 20 mV | 3.186 mV | - | 51.28 mV at 10% | open |
| startup, presets 0 and 1 | at most 250 us | 26.76, 28.2 us | - | 37.09, 36.52 us | open (ss) |
| model_gbw | at most 25% | | | | open (no model yet) |
| thd (stretch) | at most 1% | | | | not built (model) |
| static_error_mismatch (own row, 5 samples) | at most 3 mV | 12.4 to 32.8 mV, two samples no figure | | | open |
| psrr_mismatch (own row, 5 samples) | at least 34 dB | 18.0 to 27.9 dB | | | open |

At ff the power is 698 to 813 nW (the power row is judged at tt only). With EN low the hold node drifts by 0.1 mV per ms at tt and by up to 16 mV per ms at ff on 150 pF (design/results/droop.md). The design runs at tt (design/results/) give t_D of 102 ns (PD rising) and 136 ns (PD falling), an open-loop f0 of about 320 kHz, a C-element slope ratio of 2.9, 1.6 and 29.7 at 10%, 50% and 90% of supply against a budget of 1.5, and a carried MUL fraction of 0.02 with the equaliser (0.66 without). The decoder loses pulses shorter than 26 ns (raise) and 44 ns (lower) at tt, and the kickback through a 100 kohm source shifts the output by at most 0.067 mV (at ff, design/results/kickback.md). Over 200 mismatch samples at tt (`make mismatch_200`, design/results/mismatch_200.md) the offset has a mean of 2.10 mV and a sigma of 13.9 mV over the 197 samples that give a figure, so mean plus and minus three sigma spans -39.5 to 43.7 mV. Three samples (seeds 4, 80 and 185) gave no figure, because their loop runs only 9 whole periods in the 70 us window.

The crossings run (`make crossings`, design/results/crossings.md) met 12 of its 35 runs. The level bench met the follow limit at ss_high_hot and ff_high_cold, missed it at ff_low_hot (63.7 mV at 10% of supply) and ff_rc_high (42.4 mV at 10%), and gave no figure at sf, fs and ss_rc_low. At sf the mcswap_driver never raises PD, so the core does not oscillate, and at ss_rc_low too few periods fit in the bench, as at ss.

A revised core with balanced input pairs ran the loop 13 times faster at ss but lost its gain at 10% of supply, so it was not kept (doc/notes/06-balanced-input-stage.rst, doc/attempts.rst).

## Commands

The project needs `signoff`, the sign-off command installed on this machine (`signoff help`), together with ngspice 45 and the SKY130 PDK under `$PDK_ROOT`. Only a run whose last line is `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed is listed in signoff/pending.

On a fresh machine, simulate the follower at the typical corner and print its figures:

    make typical

It runs every bench once at tt, without mismatch samples, and ends by listing the benches with a missed row and those that could not run. Only the second kind makes it fail. On a shared machine, `make typical SIMFLAGS="-j 2"` keeps signoff to two simulations at a time.

Run the tests (this is what .ci/run calls after installing numpy, scipy, matplotlib and pytest):

    make test

`make test` runs pytest, prints signoff/pending and then runs `signoff run` on every configuration in signoff/. Other targets: `make tables` (gm/ID and inverter delay tables in sizing/tables/, and the t_D element's delay in design/results/tdelay.md), `make design` (all design runs, results in design/results/), `make budget` (the error and power budget) and `make plots` (the datasheet plots, after a signoff run).

Two longer design runs stay outside CI. `make mismatch_200` runs the offset bench at tt and 15 pF for 200 fixed-seed mismatch samples, two ngspice runs at a time, and writes design/results/mismatch_200.md and .csv (`make mismatch_200 SAMPLES=4` is a quick check that writes to build/ instead). `make crossings` runs each block's shortest design run and the level bench once at the crossing corners of design/crossings.toml and writes design/results/crossings.md. A design run can also be asked for other corners on its own, for example `CORNERS=crossings make -C design tdelay` (design/Makefile says how).

## Notes for integration

The IP holds no synthesised logic. The decoder and the MCswap driver sit inside the loop and set its timing, so they are LVT transistor gates like the rest, and the kit's standard cells have no Liberty below 1.28 V. The logic rows of the sign-off check (a self-checking bench, a reset test in Icarus, the OpenROAD flow and a logic fault) therefore have nothing to judge.

The design documents are in doc/: the design review (doc/design_review.rst), the notes on design failures met so far (doc/notes/), and the attempts on rows not met yet (doc/attempts.rst).
