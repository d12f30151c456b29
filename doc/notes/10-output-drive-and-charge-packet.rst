Output drive at three levels and the largest charge packet
==========================================================

The tdelay run now reads the full drive of MPO and MNO with OUT held at 10%, 50% and 90% of supply (design/results/tdelay.md), and the pulse-loss run turns the strongest of these into the largest charge packet Q_max = I_max x w (pulse_loss.md). The first cut misses every floor at ss and the packet budget at every corner.

At ss, MPO gives 16.6 nA at OUT = 90% and MNO 57.7 nA at OUT = 10%, against a floor of 0.23 uA for both. The weaker device at mid-supply (MPO, 27.2 nA) times the ss gain of 20.8 /V from gain.md is 0.57 uA/V, about a tenth of the 5.7 uA/V floor.

The strongest drive is MPO at OUT = 10% at tt and ff (0.97 and 7.44 uA) and MNO at OUT = 90% at ss (79.4 nA). With the measured pulse-loss widths, Q_max is 30.5 to 143 fC, 5 to 24 times the 6 fC budget. The worst is the lower path at ff.

The two limits pull against each other with the present devices. MPO moves 448 times from its ss weak end to its ff strong end, so scaling it up until it gives 0.23 uA at ss and OUT = 90% would put I_max near 103 uA at ff, and 6 fC would then need a pulse-loss width of about 58 ps. The corner spread of the output devices has to shrink (the short devices of finding R11), and the pulse-loss width has to fall, before both can be met.
