# Ring bench from the operating point ran 2 % slow

With the ideal 10 uA source replaced by the bias cell, every run of the ring bench would have waited for the bias
cell's start-up, which takes 60 to 150 ns after a 1 ns supply ramp at tt, ss and ff. A start from the operating
point at 95 % of vdd with a step to vdd, as the loop bench starts, was tried instead. Band 0 at vctrl 1.2 V then
ran at 2.425, 1.816 and 3.300 GHz at tt, ss and ff after 60 ns, against 2.462, 1.844 and 3.342 GHz after a supply
ramp (schematic, runs of 60 to 80 ns). Band 15, with every bank switch on, agreed within 0.05 %.

The cause is the node between each bank capacitor and its switch when the switch is off. At the operating point that
node sits at 0 V while the stage node is near mid-supply, so once the ring swings, the node dips to -0.45 V and the
off switch conducts for part of each cycle. Only the switch's weak conduction near 0 V pumps the node back up: its
minimum rose from -0.45 to -0.39 V between 20 and 130 ns, and band 0 at vctrl 0.85 V (tt) still ran 1.4 % slow after
1.4 us (2.124 GHz at 60 ns, 2.134 GHz at 1.4 us, 2.165 GHz in steady state). After a supply ramp the node rises with
the stage node and swings from 0 to 1.56 V from the start, which is the steady state.

The ring, tuning and divider benches now ramp the ring's supply and run the bias cell from its own copy of the
supply, on from the operating point.

The same history held in the chip whenever the band search turned a bank switch off, and in the ring table of
benches/blocks.py, which starts from the operating point. The off switch's gate now sits at a replica level above
0 V, so an off plate settles within 60 ns of its switch turning off, from either start (ring-bank-plate-drift.md).
The ring bench's switch_drift_pct checks it.
