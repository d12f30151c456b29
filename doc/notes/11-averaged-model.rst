Fitting the averaged model
==========================

The model bench holds OUT with a source, lets the core run, and averages the current into that source over whole PD periods. Five problems came up on the way to a bench that fits at all three corners. Each is listed with its cause and the fix that is in model/.

Metastable operating point
--------------------------

With EN tied to VDD the first hold runs stopped with "dynamic gmin stepping failed". The operating point put PD, MULP and MULN near mid-supply, where the ring has no stable state. The hold deck now drives EN low for the first microsecond, through 10 kohm with a 1 us edge, so the operating point has the loop stopped and MUL parked at VDD. The first period after EN rises is dropped from the average.

A dead zone that creeps
-----------------------

The first model rounded the branch corners over 0.2 mV. The rounded curve still carries about gm x 0.14 mV of current at each edge (1.5 nA at tt), so the model's output crept into the dead zone for hundreds of microseconds after every step, and its step never settled. The rounding is now 20 uV, which leaves a few pA at 0.1 mV inside the zone. The model gives 11.94 kHz on the step at tt, where the transistors give 11.08 kHz.

Run length at ss
----------------

The hold runs first used a 10 ns time step at every corner. At ss one loop period is about 230 us, so a run of six periods took 85 s, and the bench would have taken about 25 minutes with three runs at a time. The step was then set to the loop period over 450, and 10 ns at least. At ss and mid-supply with 8 mV of input this gave 4.072 nA where the 10 ns run gave 4.064 nA, a change of 0.2%, in 5 s instead of 85 s. That rule never went below 10 ns, which the signoff benches later showed to be too coarse for the loop's fast edges. The hold runs now take the corner's maximum step from MAX_STEP in model/characterise.py (5, 2.5 and 1.25 ns at ss, tt and ff), chosen by halving it like the other benches' (design/results/timestep.md).

Large inputs stretch the period
-------------------------------

Each point runs for six loop periods at zero input. At 128 mV of input difference the period grew to four times that, so too few whole periods fitted even after the run was made 2.5 times longer. The next try is now sized from the periods that the short run did show, with three tries at most.

Finding a branch at ss and ff
-----------------------------

A branch was first taken to start where the current passed 4 nA. At ff the output pfet leaks about 2.5 nA whatever the input, and at ss the pull-up at 90% of supply grows by only 0.1 uS, so it stayed under 4 nA up to the end of the input range. A branch now starts where the current grows by more than 0.03 uS between two input differences and has passed 0.5 nA, and the next difference must confirm it. Leakage grows by about 0.005 uS, so it is not taken for a branch. It does move the fitted edge by leakage/gm, which is where the branch's current cancels the leakage and the follower comes to rest.

The planted circuit fault
-------------------------

The fault that moves the model (the output nfet at W 5 in place of 2.5) first failed the stability row at tt, with 27.9% at 90% of supply. signoff refuses it there, because the stability row is open at ss and ff, so the row cannot catch anything. Slips that weaken one ramp of the C-element (MNX at W 1.6 or 4, MPX at L 1 or 3.5) slowed the loop at 10% or 90% of supply until the level bench found no ten periods, and a wrong input on the DN gate (MULBN for MULBNN) made the follower miss by 36.6 mV but left a current curve that the model cannot fit. The fault is now caught by the model_parameters row, which compares every fit with the committed model/parameters.csv. Under the fault the fit at tt gives 24.6 uS and 1765 nA for the pull-down, against 10.6 uS and 756 nA.
