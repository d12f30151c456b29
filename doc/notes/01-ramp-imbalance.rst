Pull-up seven times faster than pull-down
=========================================

The first C-element had a pfet W 0.42 L 2 as the direct pull-up device and an nfet W 4 L 0.5 as the direct pull-down device, with plain switches at the rails. At tt and mid-supply the pull-up ran about seven times faster than the pull-down, so MUL went almost rail to rail, t_ramp of the pull-up phase grew to about 5 us and the follower at 15 pF took 60 mV steps per phase around its target (follower transient at tt, 30 us, hold node started at 0.2 V).

Cause: the LVT nfet carries 100 to 360 times less current than the LVT pfet at VDD/2 drive, and a long pfet loses more than 1/L because its threshold rises with length (pfet L 2 gives 1.55 nA/um at VDD/2 against 204 nA/um at L 0.35, sizing/tables).

Fix: the direct nfet went to L 0.15 (the most current at VDD/2 drive), the pfet to L 0.5 behind a long switch that limits the current of the strong phase at 10% and 90% of supply, and the complementary devices were widened. The DC currents into MUL held at the trip point are now within a factor of 1.5 at mid-supply and 3.5 and 16 at 10% and 90% (DC sweep of one c_element at tt). The 90% point is still far off the budget of 1.5, see design/results/slopes.md.
