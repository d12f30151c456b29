Chain delay and input-stage gain of the first cut
=================================================

The chain and gain design runs (design/results/chain.md and gain.md) read the first cut free-running at 10%, 50% and 90% of supply, with the layout's wiring on the loop nets. Both miss their budgets.

The trip chain takes 29 to 47 ns at ff, 0.3 to 1.3 us at tt and 5.5 to 128 us at ss from MUL at the trip point to the MULB edge. That is 3 to 5 times t_D/3 at ff and up to 124 times at ss, so the chain, not t_D, sets the ramp at every corner. The slowest is the ss pull-down at 10%, where MUL creeps through the trip region at a fraction of a mV/us.

G, taken as the MULB skew over the whole ramp to the MULB edge, meets 15 /V in both phases only at ss and mid-supply (20.8 and 22.4 /V). At ff it is 1 to 6.3 /V. The pull-up at 10% has 1.3 to 5.3 /V and the pull-down at 90% 3.1 to 4.1 /V at every corner. These agree with the carried run's skews in its own phase (for example 26.9 us for 10 mV over a 130 us ramp at ss gives 20.7 /V).

A faster first trip stage is the first thing to try. It shortens the ramp that the chain adds, and it may raise G as well, because less of the ramp would be spent past the trip point, where the skew no longer grows as fast.
