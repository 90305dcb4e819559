# Loop: no feedback edges with the first transistor divider

The first loop run with the transistor divider and retimer (all other blocks behavioural except the ring,
output buffer and filter) stopped in the phase-preset run with no edge on fb. Probing the divider inside the
ring run showed the ring, p2 and ckbuf running at about 1.2 GHz while the first 2/3 cell's output f1 stood
high and divout, mod2 and the modulus load strobe stayed low, so the chain never started counting.

The divider netlists were being revised at the time. With the revision of div23 and circuits/divider.spice
that followed, the same probe run counts correctly: divout and fb have a period of 11.06 ns against a ring
period of 0.922 ns, a modulus of exactly 12. The bench now fails with a clear message when the phase-preset
run finds no feedback edge, and the ring run is kept as the quickest check of the divider in the loop.
