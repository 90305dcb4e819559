# Ring bench stopped on a time step at ff

With the retimer on p2, its d input was tied to an ideal 0 V source. At ff one band stopped with "Timestep too small" on that source's branch at 68 ns, which voids the run.

The fix feeds d through 1 kOhm, which stands in for the output resistance of the divider that drives it in the loop.
