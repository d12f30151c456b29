Trip inverter too slow for the MUL ramp
=======================================

With one inverter as the trip stage, MULB had edges of about 1 us at tt because a single LVT stage has a gain near 20 and MUL moves at a few tenths of a volt per microsecond. The decoder then made soft, partial pulses (DN reached only 0.38 V). A three-stage chain with a first stage of pfet W 0.42 L 3 and nfet W 3 L 0.15 gave clean edges but a delay of 0.5 to 0.7 us from the trip point (slow ramp through a DC sweep of the chain at tt). That delay adds to t_D, so MUL overshot its trip point by 70 mV and swung 0.26 V instead of s times t_D.

Cause: the first stage works at mid-supply currents of a few nA, and its own nfet drain and the next gate load it.

Fix: the first stage has a pfet L 1 and an nfet W 8 L 0.15, the second stage is minimum size so it loads n1 lightly, and the third stage drives the logic. A faster first stage (pfet L 0.5, nfet W 16) moved the trip point up to about 0.25 V, which starved the complementary pull-up at 90% of supply and started a limit cycle at 15 pF, so it was not kept. The chain delay is still the largest part of the loop delay at tt and is the first thing to improve.
