# rotor-follower

rotor-follower is a rail-to-rail unity-gain buffer for SKY130 that copies a resistive-bridge midpoint onto the 150 pF hold node of a slow ADC. It runs from a 0.45 to 0.55 V rail shared with sub-threshold logic, from 0 to 70 C, and draws no bias current and needs no reference. The core is a fully digital OTA after Fully-Digital Rail-to-Rail OTA (Toledo et al., IEEE Solid-State Circuits Letters, 2020, Section II): two input stages in the manner of Muller C-elements turn the input difference into a time difference, a decoder turns that time into on-time of a tri-state push-pull output, and the MCswap loop swaps the input stage between pull-up and pull-down so the circuit oscillates by itself and the common mode cancels. Every device is nfet_01v8_lvt or pfet_01v8_lvt. The circuits are hand-written SPICE in blocks/, one block a file.

The input stage is body-driven (blocks/body_pair.spice). In the pull-up phase a pfet pair whose gates are driven low steers a tail of short, fully driven pfets onto MULP and MULN, with INP and INN each on its own n-well; in the pull-down phase an nfet pair with its gates driven high does the same from an nfet tail, with each input on its own p-well in deep n-well. The input only modulates currents that are set at full gate drive, so the ramps, the trip chain, t_D and the output current move together over corners. This replaced the first cut's gate-driven C-elements, whose ramps ran at half gate drive and spread 300 to 730 times from ss to ff (doc/notes/15-input-stage-choice.rst). The core is not drawn yet, so every figure below is from the schematic with estimated wire loads.

```
                 +-------------+ MULP  +----------+ MULBP
  INP ~~~~~~~~~~>|  body_pair  |--+--->|   trip   |------+------------------+
  (wells)        |  pfet pair  |  |    | inverter |      |                  |
                 |  nfet pair  |  |    +----------+   +--v-----------+   +--v------------+  UPB  +--------------+
                 |  PD tails   | [equaliser]<-- EQ ---|    mcswap    |   | state_decoder |------>| output_stage |--+--> OUT
                 |             |  |                   |    driver    |   |               |------>|  MPO   MNO   |  |
  OUT ~~~~~~~~~~>|             |  |    +----------+   +--^-----+-----+   +--^------------+  DN   +--------------+  |
  (INN, wells)   |             |--+--->|   trip   |------+-----|------------+                                      |
                 +-------------+ MULN  | inverter | MULBN      | PD                                  hold node 15-150 pF
                        ^              +----------+            |                                                 |
                        +--------------------------------------+                                                 |
  OUT <----------------------------------------------------------------------------------------------------------+
```

Wavy arrows are body (well) inputs. EN gates the input tails, the decoder and the MCswap driver.

| Pin | Direction | Description |
|---|---|---|
| VDD | supply | 0.45 to 0.55 V |
| VSS | ground | |
| EN | input | high runs the buffer, low stops the oscillation and leaves OUT high-impedance |
| INP | input | bridge midpoint, source impedance up to 100 kohm |
| OUT | output | hold node, 15 to 150 pF |

## Results

Figures from `signoff run signoff/rotor_follower.toml` on a clone of commit 7c58f48 (run on this machine before the closing CI run, which gives the same figures), all on the drawn core: every bench simulates the netlist that Magic extracts from layout/rotor_ota.tcl with capacitance only, and the kit cells of the benches from the kit's own layout. The model rows come from the model and thd benches, which fit the averaged Verilog-A model to the extracted core at the same corner and run it (the model bench's figures from `signoff sim signoff/rotor_follower.toml model --corner tt,ss,ff`, which is what `make model_parameters` collects). tt is 0.5 V and 27 C, ss 0.45 V and 0 C, ff 0.55 V and 70 C. A dash is a run that gave no figure; the reason is in signoff/pending. The schematic column gives the figures at tt before the core was drawn, with estimated wire loads (CI run of commit 7aaeab9).

| Row | Limit | tt | ss | ff | tt, schematic | Status |
|---|---|---|---|---|---|---|
| gbw, 150 pF | at least 2 kHz | 11.17 kHz | - | - | 11.1 kHz | open (ss, ff) |
| overshoot, 15 and 150 pF | at most 15% | 0.320%, 0.194% | - | 4.27% (15 pF), - | 9.09%, 0.156% | open (ss, ff) |
| stability, 15 pF at 10% and 90% | at most 15% | 0.432%, 6.00% | - | - | 0.483%, 1.37% | open (ss, ff) |
| static_error, 15 pF | at most 3 mV | 1.317 mV | - | - | 3.151 mV | open (ss, ff) |
| offset, 20 samples at tt | within 20 mV | - (16 samples: mean -1.36, sigma 8.79, mean minus three sigma -27.7 mV) | | | - (19 samples: mean 2.0, sigma 15.8 mV) | open |
| psrr, 150 pF | at least 34 dB | 45.13 dB | - | - | 45.24 dB | open (ss, ff) |
| ripple, 150 pF | at most 2 mV | 0.0300 mV | - | 0.984 mV | 0.0242 mV | open (ss) |
| power, tt only | at most 300 nW | 41.09 nW (worst of 10, 50, 90%) | | | 35.18 nW | met |
| follow_tt, 150 pF | at most 20 mV | 5.317 mV (worst of 10, 50, 90%) | | | 3.186 mV | met |
| follow, 150 pF | at most 20 mV | 5.317 mV | - | 55.8 mV at 10% | 3.186 mV | open (ss, ff) |
| startup, presets 0 and 1 | at most 250 us | 38.73, 40.87 us | - | 28.48, 28.74 us | 26.76, 28.2 us | open (ss) |
| model_gbw | at most 25% | 7.73% (model 11.94 kHz, transistors 11.08 kHz) | - (model 0.74 kHz) | - | | open (ss, ff) |
| model_parameters (own row) | at most 5% | 0.0004% | 0.0003% | 0.0003% | | met |
| thd (stretch, on the model) | at most 1% | 0.69% | 1.61% | 6.79% | | printed |
| static_error_mismatch (own row, 5 samples) | at most 3 mV | 2.57 to 45.5 mV, one sample no figure | | | 12.4 to 32.8 mV | open |
| psrr_mismatch (own row, 5 samples) | at least 34 dB | 16.8 to 38.1 dB | | | 18.0 to 27.9 dB | open |

The 15 pF step figures at tt move by a charge packet with small changes outside the core. Before the kit cells of the benches were extracted (same core, EN driver from the kit's SPICE netlist), the same run gave 2.23% overshoot at 15 pF, stability 32.5% at 90% of supply and a static error of 0.786 mV. One packet of the output nfet moves a 15 pF node by several millivolts at 90% of supply, so where the first packet lands decides these figures (doc/notes/08-stability-on-the-drawn-core.rst).

At ff the power is 757 to 838 nW (the power row is judged at tt only). With EN low the hold node drifts by 0.1 mV per ms at tt and by up to 16 mV per ms at ff on 150 pF (design/results/droop.md). The design runs (design/results/, `make design`, the blocks with the layout's wiring lumped on the loop nets) give at tt a t_D of 111 ns (PD rising) and 158 ns (PD falling), an open-loop period of 3.58 us (about 280 kHz), a C-element slope ratio of 2.8, 1.6 and 27 at 10%, 50% and 90% of supply against a budget of 1.5, and a carried MUL fraction of 0.03 with the equaliser (0.9 without). The trip chain takes 0.3 to 1.3 us from MUL at the trip point to the MULB edge at tt (design/results/chain.md), far above its budget of t_D/3, and the input stage's gain G is 2.3 to 16.6 /V at tt and 1 to 6.3 /V at ff against 15 /V (design/results/gain.md, doc/notes/09-chain-delay-and-gain.rst). The decoder loses pulses shorter than 33 ns (raise) and 67 ns (lower) at tt, so the largest charge packet Q_max = I_max x w is 32 to 65 fC at tt and up to 143 fC at ff against a budget of 6 fC (design/results/pulse_loss.md). At ss the output devices give 16.6 nA (MPO at OUT = 90%) and 57.7 nA (MNO at OUT = 10%) against the 0.23 uA that 2 kHz needs there (design/results/tdelay.md, doc/notes/10-output-drive-and-charge-packet.rst). The kickback through a 100 kohm source shifts the output by at most 0.0001 mV at tt and ss and by 1.22 mV at ff (design/results/kickback.md). The input noise, an estimate from .noise with the input stage held at its trip point, is 0.125 mV rms at tt and mid-supply and up to 1.35 mV rms at ff, taking the worse of the two phases, above the error budget's allotment of 0.1 mV rms everywhere (`make noise`, design/results/noise.md).

Over 200 mismatch samples at tt on the drawn core (`make mismatch_200`, design/results/mismatch_200.md) the offset has a mean of 2.01 mV and a sigma of 11.9 mV over the 134 samples that give a figure, so mean plus and minus three sigma spans -33.7 to 37.7 mV. The other 66 samples give no figure, because their loops run only 6 to 9 whole periods in the 70 us window; they are the slower samples, so the statistics leave out part of the spread. On the schematic with estimated wire loads the same run gave a sigma of 13.9 mV over 197 samples. The 20-sample offset row gives a sigma of 8.79 mV over 16 samples.

The crossings run on the drawn core (`make crossings`, design/results/crossings.md) met 12 of its 35 runs. The level bench met the follow limit at ss_high_hot and ff_high_cold, missed it at ff_low_hot (64.8 mV at 10% of supply) and ff_rc_high (52.9 mV at 10%), and gave no figure at sf, fs and ss_rc_low. At sf and fs the mcswap_driver's PD does not settle within 32 us in the block run and the level bench finds no whole period or an unsettled output, and at ss_rc_low too few periods fit in the bench, as at ss.

A revised core with balanced input pairs ran the loop 13 times faster at ss but lost its gain at 10% of supply, so it was not kept (doc/notes/06-balanced-input-stage.rst, doc/attempts.rst).

Two circuit slips are planted by the models configuration, each as a patch applied to a copy: the plus C-element's input pins swapped, which the follow_tt row catches, and the output nfet drawn and netlisted at W 5 in place of 2.5, which moves the fitted pull-down limit and gm to more than twice the committed values, so the model_parameters row catches it (a change of 153% to 172% at the three corners in the CI run).

## Layout

The drawn core of the first cut (layout/rotor_ota.tcl, one Magic script on the kit's device generators, doc/notes/07-layout.rst, doc/layout.png) is kept in the tree because it is redrawn for the body-driven core next; `make layout` still builds its GDS. It no longer matches blocks/, so the models configuration simulates the schematic, and the drawn core's own configuration (kind analog, with its DRC, LVS and disabled-current row) and its planted layout fault were withdrawn until the redraw. signoff/pending lists the three.

| View | Where |
|---|---|
| SPICE schematic | blocks/, one block a file, with estimated wire loads in rotor_ota.spice |
| Layout | none for this core; layout/rotor_ota.tcl is the first cut's |
| Averaged model | model/rotor_ota_avg.va (Verilog-A, OpenVAF), parameters per corner in model/parameters.csv (fitted to the first cut) |
| Datasheet | doc/datasheet.rst (the first cut's; rewritten with the redraw) |

## Averaged model

model/rotor_ota_avg.va is a Verilog-A model of rotor_ota with the core's own ports. It gives the output current averaged over whole MCswap periods: a dead zone between two input-difference edges, a branch of its own gm on each side, a tanh current limit, a supply term and an output conductance, with the edges and gm following the input level through their values at 10%, 50% and 90% of supply. The model bench of the signoff run fits these parameters on the core at each corner with OUT held by a source, compares the model's gain-bandwidth on a 10 mV step at 150 pF with that of the transistors (row model_gbw), and checks the fit against the committed model/parameters.csv (project row model_parameters). To use the model, compile it with `make model` (build/model/rotor_ota_avg.osdi), load it with `pre_osdi` and give the instance a `.model` line with one corner's parameters (model.characterise.model_card writes one). doc/datasheet.rst has the equations, the parameters and the comparison.

## Commands

The project needs `signoff`, the sign-off command installed on this machine (`signoff help`), together with ngspice 45, Magic and the SKY130 PDK under `$PDK_ROOT`. Only a run whose last line is `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed is listed in signoff/pending.

On a fresh machine, simulate the follower at the typical corner and print its figures:

    make typical

It runs every bench once at tt, without mismatch samples, and ends by listing the benches with a missed row and those that could not run. Only the second kind makes it fail. On a shared machine, `make typical SIMFLAGS="-j 2"` keeps signoff to two simulations at a time.

Run the tests (this is what .ci/run calls after installing numpy, scipy, matplotlib and pytest):

    make test

`make test` runs pytest, prints signoff/pending and then runs `signoff run` on every configuration in signoff/ (today only signoff/rotor_follower.toml). Other targets: `make -C design transfer` (the running core's open-loop transfer at tt, ss and ff, the judge of an input stage, design/results/transfer.md), `make tables` (gm/ID and inverter delay tables in sizing/tables/), `make design` (all design runs, results in design/results/), `make budget` (the error and power budget), `make plots` (the datasheet plots, after a signoff run), `make layout` and `make layout_png` (the first cut's drawn core). The design runs use the schematic's own wire estimates.

The model has three targets of its own. `make model_parameters` writes model/parameters.csv from the model bench of the last signoff run (run it after a change of the core, or the model_parameters row fails), `make linearity` runs the model from 5% to 95% of supply at each corner (model/results/linearity.md, doc/linearity.png), and `make thd` runs the thd bench at every corner. `make noise` (also part of `make design`) gives the input noise estimate in design/results/noise.md.

Two longer design runs stay outside CI. `make mismatch_200` runs the offset bench at tt and 15 pF for 200 fixed-seed mismatch samples, two ngspice runs at a time, and writes design/results/mismatch_200.md and .csv (`make mismatch_200 SAMPLES=4` is a quick check that writes to build/ instead). `make crossings` runs each block's shortest design run and the level bench once at the crossing corners of design/crossings.toml and writes design/results/crossings.md. A design run can also be asked for other corners on its own, for example `CORNERS=crossings make -C design tdelay` (design/Makefile says how).

## Notes for integration

The IP holds no synthesised logic. The decoder and the MCswap driver sit inside the loop and set its timing, so they are LVT transistor gates like the rest, and the kit's standard cells have no Liberty below 1.28 V. The logic rows of the sign-off check (a self-checking bench, a reset test in Icarus, the OpenROAD flow and a logic fault) therefore have nothing to judge.

The design documents are in doc/: the design review (doc/design_review.rst), the notes on design failures met so far (doc/notes/), and the attempts on rows not met yet (doc/attempts.rst).
