# Design failures

Each entry is a failure met while designing Mahos, with its cause and the fix. Figures name the run that showed them.

## Low-range loop gain below budget
The first core gave a low-range loop gain of 1.60 at typical and 1.26 at slow_hot, 1.62 V (loopgain bench), against 2 and 1.5. At 1.1 mA segment A's gm is about 16 mS, so its negative conductance tops out near 3 mS, while the coil alone loses 1.3 to 1.8 mS at Q = 10. No PSO candidate of the first synthesis met the 1.5 limit. Fix: see the retuned core below.

## Added power unbounded in the load-pull fixture
In the first synthesis, added power kept rising past a 2.5 V gate swing, because nothing in the fixture limits the swing. Fix: search points with a gate-drain amplitude above 1.0 V are rejected, and the optimum sits on that limit.

## Equations (8) and (9) disagree
At the swing limit the two gave -2.14-0.24j and 1.05-0.21j. There, added power does not depend on the source match, so the conjugate-match premise of (9) fails. Fix: (8), which matches the measured phasor ratio to 1e-4, is used, and the report prints both.

## Frequency gap between ranges
The first core ran 5% lower in the low range (2.253 GHz against 2.306 GHz on the power bench, typical). The source follower's bootstrap of c1 depends on the tank conductance, which the range switch changes about threefold. The synthesis also left out the detector tap and the tail capacitance, so both ranges ran below 2.39 GHz. Fix: see the retuned core below.

## Off switch left out of the transformer model
The low-range switch's off capacitance lowered the high-range gate load from 0.983 mS (the solver's value) to 0.875 mS in an ac run. Fix: the PSO's simulations include the switch, and the solver's value is only the start.

## Tail leg headroom
At 1.62 V and typical, sb's low point in the high range is 0.52 V, and a leg with its switch needs about 0.32 V to hold 95% of its current, a margin of 0.2 V against the plan's 0.3 V. The voltage a leg needs is set by channel-length modulation, not overdrive: wider fingers, L = 2 um or a switch twice as wide each moved it by 20 mV or less at ss and -40 C.

## Low range at the -18 dBm edge
With the first hand-sized core, the low range settled at 37.7 to 39.4 mV at rfout, just under the 39.8 mV start level, so the startup and yield benches printed no figure at typical. The cause was the weak low range above, and the synthesized core replaced it.
