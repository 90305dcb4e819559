# Static phase with mismatch at ss

The pump bench (benches/pump.sp, 16 mismatch samples, vctrl at 0.35 V, 0.85 V and vdd - 0.35 V) gives a worst static
phase of 102.5 ps at tt, 138.6 ps at ss and 71.1 ps at ff on the schematic. At ss two of the 16 samples exceed the
specification's 120 ps.

The error comes from the steering switches at the ends of the range. Near vdd - 0.35 V the NMOS switches, and near
0.35 V the PMOS switches, run saturated as followers, so the sum node sits one Vgs from the gate rail. The threshold
mismatch between the vctrl switch and the dump switch (minimum-size devices) then moves the sum node between the two
states, and the charge on the sum node (array drains, bit switches and switch sources, some 20 to 30 fF) is taken
from vctrl each pulse. Shrinking the bit switches (bit 5 from W 16 to W 2) cut the worst tt sample from 196 ps to
102 ps.

Larger steering switches (W 4 and 2, L 1) were tried to match the thresholds, but their channel charge made the net
charge 2.3 fC a cycle at 0.35 V without mismatch, so they were not kept. The remaining options are lower sum-node
capacitance (cascoded arrays, where the 0.35 V headroom allows) or switches held in triode by a gate rail above the
sum node.

## Attempt 2, transmission-gate steering

Each steering switch got a complementary device in parallel (an NMOS W 1 beside each PMOS switch, a PMOS W 0.5 beside
each NMOS switch), so one device of every pair is in triode from 0.35 V to vdd - 0.35 V and the sum nodes stay within
a few mV of vctrl or the dump node. The complementary gates come from four local inverters, so the added devices also
switch make before break. Driving them from up, upb, dn and dnb directly made them break before make, and the nominal
static phase at ss rose to 146 ps. With the local inverters a 30 mV threshold offset on both dump switches moved the
nominal ss figure by under 5 ps, against 52 ps before. A PMOS W of 2 gave -82 ps nominal at vdd - 0.35 V from its
channel charge, W 1 gave -33 ps and W 0.5 gave -17 ps.

Over 16 samples at ss (schematic, scratch configuration running benches/pump.sp) the worst was still 159.1 ps, at
0.85 V, with a sigma of 31.9 ps. A scratch bench that times the detector outputs over the same samples showed why.
The up and dn pulses (about 570 ps wide at ss) differed in width by -48 to +67 ps from sample to sample, and the
difference correlated with the net charge (0.73). The minimum-width gates of the detector's two paths set the error.

## Attempt 3, wider detector gates

Every width in the detector was made four times larger (lengths unchanged), and the pump's local inverters with it.
The nominal ss pulse width fell to 470 ps, and the delay mismatch should halve. Over 16 samples (schematic, scratch
configuration running benches/pump.sp) the worst static phase is 113.4 ps at ss (sample 15, 0.85 V, sigma 23.9 ps),
82.6 ps at tt (sample 15, 0.85 V, sigma 16.0 ps) and 36.9 ps at ff (sigma 8.5 ps). The row is met, but the 90 ps aim is not. The worst samples are all at 0.85 V, where the nominal
figure is about -40 ps at ss. The remaining spread is most likely the up and dn current mismatch over the pulse and the
detector's residual timing mismatch, which were not separated. Shorter pulses (less reset delay, which current steering allows) and a centred
mid-rail figure are the next steps.
