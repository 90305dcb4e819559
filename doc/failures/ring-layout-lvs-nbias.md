# Ring layout: nbias diode left off its track

The first match of the redrawn ring (wider bank, bank drivers moved between the bias mirror and the stages) failed
with 44 nets in the layout against 43 in the schematic: nbias stood in two parts, and the gate and drain of M6, the
nbias diode, formed a net of their own. The nbias track began at the drain of M2, its source in the PMOS row, as in
the first layout. With the bias devices now placed one after another from the left, M6's drain column stood left of
that point, and its drop ended in a via with no track under it. The track now begins at the leftmost of its
connections (M2's drain, M6's drain and M7's gate), as the pbias track does for M7 and M8, and netgen matches the
layout.
