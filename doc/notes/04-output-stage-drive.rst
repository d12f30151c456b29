Output stage sized for the slow corner
======================================

The first output pfet was W 1 L 1, which gives 0.36 uA at tt instead of the 3.3 uA assumed from an L 0.35 device, and the follower slewed at 0.5 mV/us into 150 pF. Sizing the stage for I_ON of 0.23 uA at ss (pfet W 3 L 0.5 and nfet W 10 L 0.5, about 4 and 3.3 uA at tt) was tried next. At tt the per-phase gain r then exceeded 2 at 15 pF and the follower locked into a limit cycle 16 mV below its input (step transient at tt, 15 pF, mid-supply).

Cause: I_ON moves 20 times from ss to tt for a pfet L 0.5 and 24 times for L 1, while t_ramp at tt is set by the trip chain and not by t_D, so r is not flat over corners as the loop model expects. A pfet short enough to give 0.23 uA at ss in a small width leaks at ff (L 0.5: 18 nA/um off against 5.5 uA/um on, so the off-leakage stays above I_ON/1000).

Fix for now: the stage is sized for tt (pfet W 5 L 1 and nfet W 2.5 L 0.5, both about 0.9 uA with OUT at mid-supply), so I_ON at ss is 27 nA for the pfet and about 80 nA for the nfet (design/results/tdelay.md has the pfet) and the gain-bandwidth row at ss stays pending. The nfet was first W 4 (1.5 uA at mid-supply), and falling 10 mV steps at 15 pF overshot by 27% against 13% for rising ones. Matching the two devices at mid-supply removed the falling overshoot at mid-supply and cut it to 9% at 90% of supply (step transients at tt, 15 pF). Reaching both the ss bandwidth and the 15 pF overshoot needs a shorter loop delay at tt, so that r stays below one with the larger I_ON.
