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
