# Pulse charge of the pump

The model bench measures the charge that the detector and pump put into vctrl in each of 28 comparisons, with fb
offset from the reference by trains of 0, -1000, -300, -100, -30, 0, +30, +100, +300, +1000 and 0 ps (real edges
through 50 Ohm, the bias cell, the filter started at the lock voltage), and fits the pulse charge model of
model/delmash_params.sv to them. Three things went wrong on the way.

At ngspice's default relative tolerance (1e-3) the charge of a comparison at zero error read +0.21 fC at tt code 9
against -0.054 fC at 3e-4, which moves the static phase by 60 ps. The deck keeps the pump bench's charge
tolerances and runs at 5e-4 with a 250 ps step limit, which agrees with 3e-4 and a 20 ps limit within 0.002 fC at
zero error and 0.02 fC at 1 ns, and takes 32 CPU seconds at tt against 74.

A single charge for each pulse width cannot reproduce the trains. The first 1 ns down pulse after zero error gives
3.63 fC and the eighth 4.22 fC (tt, code 9), and the zero-error comparisons after the train still take 0.60, 0.32,
0.19 and 0.12 fC out of vctrl. Without the held share the fit missed single comparisons by 0.29 fC; with it the
worst miss is 0.01 to 0.05 fC over the three corners.

Trains of 3 ns pulses do not follow the same held share: with them in the fit the worst miss rose to 0.37 fC. The
measured widths stop at 1 ns, which covers the agreement steps, and longer pulses (band search, lock
acquisition) take the slope between 300 ps and 1 ns.

Cycle windows must open before the earliest pulse: with windows that start 1 ns before the reference edge, a 3 ns
early fb put the start of its down pulse into the previous comparison. The windows now open 1.5 ns before each
reference edge and the trains stay within 1 ns.
