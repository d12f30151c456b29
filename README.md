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
| EN | input | high runs the buffer; low stops the oscillation and turns both output devices off. The core's leakage then moves OUT, fastest at ff, so EN low does not hold the hold node |
| INP | input | bridge midpoint, source impedance up to 100 kohm |
| OUT | output | hold node, 15 to 150 pF |

## Results

Figures from the CI run (`.ci/run`, whose `signoff run signoff/rotor_follower.toml` took 55 minutes of spec runs on eight cores) on a clean clone of commit b514f70, all on the schematic of the body-driven core with estimated wire loads; the kit cells of the benches (EN driver, ripple aggressor) are simulated from the kit's own layout. tt is 0.5 V and 27 C, ss 0.45 V and 0 C, ff 0.55 V and 70 C, and the benches' maximum time step is 2.5, 5 and 1.25 ns there. A dash is a run that gave no figure; the reason is in signoff/pending. The last column gives the drawn first cut's figures at tt for comparison (extracted, signoff run on commit 7c58f48, at the former 10 ns step).

| Row | Limit | tt | ss | ff | First cut, tt | Status |
|---|---|---|---|---|---|---|
| gbw, 150 pF | at least 2 kHz | 36.00 kHz (36.56, 36.79 and 36.82 at 1.25, 0.625 and 0.3125 ns) | - | 77.10 kHz (77.38 at half the step) | 11.17 kHz | open (ss) |
| overshoot, 15 and 150 pF | at most 15% | -, 0.579% | - | -, 0.420% | 0.320%, 0.194% | fails at ss at 15 pF; open |
| stability, 15 pF at 10% and 90% | at most 15% | 4.50% (15.32% at 0.3125 ns), - | - | 4.40% (0.39% at half the step), - | 0.432%, 6.00% | fails at ss, and at tt at 0.3125 ns; open |
| static_error, 15 pF | at most 3 mV | 1.16 mV | - | 9.005 mV | 1.317 mV | fails at ff |
| offset, 20 samples at tt | within 20 mV | -107.4 to 76.6 mV (mean and three sigma; samples -79.1 to 29.8 mV) | | | - (16 samples) | fails |
| psrr, 150 pF | at least 34 dB | 41.84 dB | - | 37.26 dB | 45.13 dB | open (ss) |
| ripple, 150 pF | at most 2 mV | 0.296 mV | - | 0.527 mV | 0.0300 mV | open (ss) |
| ripple_step (own row), 150 pF | at most 0.2 mV | 0.012 mV | - | 0.025 mV | | open (ss) |
| power, tt only | at most 300 nW | 134.9 nW (worst of 10, 50, 90%) | | | 41.09 nW | met |
| follow_tt, 150 pF | at most 20 mV | 0.776 mV (worst of 10, 50, 90%) | | | 5.317 mV | met |
| follow, 150 pF | at most 20 mV | 0.776 mV | - | 10.01 mV | 5.317 mV | open (ss) |
| startup, presets 0 and 1 | at most 250 us | 10.98, 11.36 us | - | 2.132, 2.135 us | 38.73, 40.87 us | open (ss) |
| model_gbw | at most 25% | 22.0% (model 28.05 kHz, transistors 35.96 kHz) | - (model 2.583 kHz) | - | 7.73% | open |
| model_parameters (own row) | at most 5% | 301.5% | 233.8% | - | 0.0004% | open |
| thd (stretch, on the model) | at most 1% | 0.052% | 0.036% | - | 0.69% | printed |

The model_gbw and thd figures come from a model that the model and thd benches refit to the body-driven core during the run. The committed model/parameters.csv is still the first cut's fit, whose figures (gain-bandwidth and THD at each corner) are in doc/datasheet.rst; a user who loads the shipped model gets those, which is what the model_parameters row measures.

Besides offset, three rows already fail, and stay pending. static_error fails at ff: 9.005 mV against 3 mV, because at 15 pF the follower rests 10.44 mV above its input at 10% of supply and 1.44 mV above it at mid-supply. overshoot and stability fail at ss at 15 pF: the step bench gives no figure there, but its records in the same run, averaged by hand over each loop period, go 3.6 mV (36% of the 10 mV step) beyond the new input after the rising step at mid-supply, and 2.7 mV (27%) and 1.7 mV (17%) after the falling steps at 10% and 90% of supply.

Every dash at ss has one reason: the loop period there is about 20 us at rest (up to 45 us just after a step), so only two or three whole periods fit the 70 us window in which a bench averages, where it needs ten (doc/attempts.rst, second revision). At tt and ff the 15 pF steps at mid-supply and at 90% give no figure because the output settles late or short of the step's band: it ends 1.7 mV outside that band at tt and 0.6 mV outside it at ff at mid-supply, 0.8 mV outside it at tt 90%, and at ff 90% it reaches its band only at 188 us, after its averaging window has begun. At ff the model bench finds no current limit (the far point carries 8289 nA where the branch line gives 6571 nA). At ff the power is 2169 to 2274 nW (the power row is judged at tt only).

Each bench's maximum time step was chosen by halving it (design/results/timestep.md, `make -C design timestep` with the runs at the benches' own steps read from the clean-clone CI run of commit 408eebf, which gave the same figures as the run above). Halving moves every judged figure by at most a tenth of its row's limit, except at the places that signoff/pending lists under `timestep`: the step bench at tt and ff, whose 150 pF gain-bandwidth moves by 0.56 and 0.28 kHz against 0.2 kHz and whose 15 pF overshoot at ff and 10% of supply falls from 4.40% to 0.39%, the model bench at tt, whose parameter_change_pct moves by 3.1 points against 0.5, and the model and thd benches at ff, which give no figure at either step. Halved further (design/results/timestep_step_finer.md and timestep_model_finer.md), the tt gain-bandwidth settles (36.79 to 36.82 kHz from 0.625 to 0.3125 ns), but the 15 pF overshoot at tt and 10% of supply, which the stability row judges, rises from 4.87% to 15.32%, over the row's 15%; parameter_change_pct at tt settles from 0.625 ns (299.2% to 299.3%), but at 0.3125 ns the model bench's transistor step runs past its 1800 s time-out; and at ff the model bench still finds no current limit at 0.3125 ns, while its far point and branch line move by 0.3% or less from 0.625 to 0.3125 ns. The step bench at ff was not run at 0.3125 ns (about three hours a point). Only the tt stability verdict changes at the finest step run, and the benches stay at the steps above. The benches ran at 10 ns before. That step was too coarse for the loop's fast edges at each phase swap, and it gave false figures: a ripple at ff of 9.81 mV where 1.25 ns gives 0.527 mV, a worst follower error at tt of 0.472 mV where 2.5 ns gives 0.776 mV, and at tt and ff settle checks that failed on an output moving by 0.2 to 2 mV between the halves of a window. At the present steps those checks pass at tt and ff on 150 pF, and only the 15 pF steps still give no figure there.

The running core's open-loop transfer (`make -C design transfer`, design/results/transfer.md) is the judge of the rebuild. The kept core meets f0 at ff (3.7 to 4.3 MHz) and the supply current at tt (247 to 277 nA) and its dead zone is at most 0.49 mV at every point but ff 10%, where the offset lies beyond the 10 mV steps. It misses gm at ss (0.15 to 1.6 uS against 2.8), gm x T0 (up to 41 pF against 24), T0 at ss (18.6 to 20 us against 7), the pairs' headroom (8.8 to 45 mV against 70) and the INP current at ff 90% (3.64 nA against 3). doc/notes/15-input-stage-choice.rst compares the three input stages that were built, and design/results/transfer.md holds every judge table, the first cut's among them.

The review of the rebuilt core (doc/design_review.rst, S1 to S7) found that EN low drew 1.67 uA at ff and that each idle pair joined the two MUL nodes; both were mended in body_pair, and the offset spread of the body-driven pairs stays open. With the race-latch decoder that followed, EN low draws 1.79 uA at ff and 23 nA at tt, the same at mid-supply and at 10% of supply (benches/disabled.sp on the schematic, run by hand with ngspice and the signoff run's model header: EN low from the start, 15 pF, averaged from 150 to 200 us).

Three circuit slips are planted by the models configuration, each as a patch applied to a copy: the body pairs' input pins swapped, and one side's ramp MIM at half size, which the follow_tt row catches (450 mV and 27.46 mV at tt in the CI run above), and the output nfet at W 20 in place of W 10, aimed at the model_parameters row, which cannot catch it until the model is refitted (signoff/pending).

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

`make test` runs pytest, prints signoff/pending and then runs `signoff run` on every configuration in signoff/ (today only signoff/rotor_follower.toml). Other targets: `make -C design transfer` (the running core's open-loop transfer at tt, ss and ff, the judge of an input stage, design/results/transfer.md), `make tables` (gm/ID and inverter delay tables in sizing/tables/), `make design` (all design runs, results in design/results/), `make budget` (the error and power budget), `make plots` (the datasheet plots, after a signoff run), `make layout` and `make layout_png` (the first cut's drawn core). The design runs use the schematic's own wire estimates. Only the transfer run follows the body-driven core so far; the others, and their results in design/results/, are still the first cut's (signoff/pending, design_runs).

The model has three targets of its own. `make model_parameters` writes model/parameters.csv from the model bench of the last signoff run (run it after a change of the core, or the model_parameters row fails), `make linearity` runs the model from 5% to 95% of supply at each corner (model/results/linearity.md, doc/linearity.png), and `make thd` runs the thd bench at every corner. `make noise` (also part of `make design`) gives the input noise estimate in design/results/noise.md.

Two longer design runs stay outside CI. `make mismatch_200` runs the offset bench at tt and 15 pF for 200 fixed-seed mismatch samples, two ngspice runs at a time, and writes design/results/mismatch_200.md and .csv (`make mismatch_200 SAMPLES=4` is a quick check that writes to build/ instead). `make crossings` runs each block's shortest design run and the level bench once at the crossing corners of design/crossings.toml and writes design/results/crossings.md. A design run can also be asked for other corners on its own, for example `CORNERS=crossings make -C design tdelay` (design/Makefile says how).

Each bench's maximum time step is checked by halving it. The decks take it from `.param maxstep`, which the supply tells apart (5 ns at ss, 2.5 ns at tt, 1.25 ns at ff), the model and thd benches from MAX_STEP in model/characterise.py, and signoff's `--at maxstep=X` overrides both. The ripple bench runs itself again at half its step and prints the change, which the ripple_step row holds within a tenth of the ripple limit (0.2 mV). `make -C design timestep` runs every bench at its own step and at half of it through `signoff sim`, at the corners where its rows run, and writes design/results/timestep.md and .csv with the largest move of each judged figure against a tenth of its row's limit; `COARSE=../build/signoff/rotor_follower` reads the runs at the benches' own steps from the last signoff run instead of simulating them again. A bench and corner whose halving moves a figure by more than that stays in the `timestep` row of signoff/pending. `make -C design timestep_step_finer` and `timestep_model_finer` halve the step bench at tt and the model bench at tt and ff further and write design/results/timestep_step_finer.md and timestep_model_finer.md.

## Notes for integration

The IP holds no synthesised logic. The decoder and the MCswap driver sit inside the loop and set its timing, so they are LVT transistor gates like the rest, and the kit's standard cells have no Liberty below 1.28 V. The logic rows of the sign-off check (a self-checking bench, a reset test in Icarus, the OpenROAD flow and a logic fault) therefore have nothing to judge.

The design documents are in doc/: the design review (doc/design_review.rst), the notes on design failures met so far (doc/notes/), and the attempts on rows not met yet (doc/attempts.rst).
