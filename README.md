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

RESULTS_TABLE

## Commands

The project needs `signoff`, the sign-off command installed on this machine (`signoff help`), together with ngspice 45 and the SKY130 PDK under `$PDK_ROOT`. Only a run whose last line is `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed is listed in signoff/pending.

On a fresh machine, simulate the follower at the typical corner and print its figures:

    make typical

Run the tests (this is what .ci/run calls after installing numpy, scipy, matplotlib and pytest):

    make test

`make test` runs pytest, prints signoff/pending and then runs `signoff run` on every configuration in signoff/. Other targets: `make tables` (gm/ID and delay tables in sizing/tables/), `make design` (the design runs in design/results/), `make budget` (the error and power budget).

## Notes for integration

The IP holds no synthesised logic. The decoder and the MCswap driver sit inside the loop and set its timing, so they are LVT transistor gates like the rest, and the kit's standard cells have no Liberty below 1.28 V. The logic rows of the sign-off check (a self-checking bench, a reset test in Icarus, the OpenROAD flow and a logic fault) therefore have nothing to judge.

The design documents are in doc/: the design review (doc/design_review.rst), the notes on design failures met so far (doc/notes/), and the attempts on rows not met yet (doc/attempts.rst).
