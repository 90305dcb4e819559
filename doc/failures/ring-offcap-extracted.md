# Bank off-capacitance of the extracted ring at 18 to 22 % of band 0's load

The ring bench measures the off-capacitance of the bank on the extracted ring with its 5 fF route loads. The figures below are from the earlier ring, whose bank units were 1.1 um MIMs. It holds p1 at mid-rail with 1 V of AC at 1 GHz and vctrl at 0.85 V, and reads the capacitance of p1 with every switch off (band 0's load, C0) and with each bit on alone. The ratio k of each bit's plate (sw10 to sw13) to p1 with the switch off splits the change into the MIM and its plate, and the off bit adds dC (1 - k) / k. The bank adds 20.2, 22.0 and 18.1 % of C0 at tt, ss and ff, against the 10 % aimed for.

| Figure | tt | ss | ff |
|---|---|---|---|
| C0, fF | 37.68 | 36.94 | 38.77 |
| k of bits 0 to 3 | 0.66, 0.78, 0.82, 0.84 | 0.71, 0.81, 0.84, 0.86 | 0.61, 0.75, 0.80, 0.83 |
| off bits 0 to 3, fF | 1.06, 1.28, 1.94, 3.32 | 1.18, 1.34, 2.07, 3.55 | 0.96, 1.20, 1.81, 3.06 |
| offcap_pct | 20.2 | 22.0 | 18.1 |

## Cause

Each plate carries 1.5 to 3.0 fF of extracted wiring, to vssa, to the select lines sg0 to sg3 and to its neighbours, besides its switch's drain junction. From k, a plate's own capacitance is about half of its MIM on bit 0 and a fifth of it on bit 3. The MIM values that the runs give (dC / k, 3.1, 5.9, 11.1 and 21.4 fF at tt) match the drawn areas at 2 fF/um2 with their edges, so the plates and not the capacitors make the difference from the schematic's 12 to 15 % (ring-offcap.md).

In the AC run the plates sit at 0 V with their switch gates at voff, while in oscillation they swing from about -0.13 to 1.44 V (ring-bank-plate-drift.md). The junctions are then mostly reverse biased and smaller, so the figures above are an upper bound for the junction part.

## Measurement

With p1 alone held, the operating point at ss left all three stages in their high-gain region, and p1's own inverter returned the AC around the ring: the hold's current read -106 fF. The bench now holds p2 at mid-rail too, with no AC, which breaks the ring's loop a second time. At tt, where the first operating point had left the third stage at the rail, C0 fell from 41.4 to 37.7 fF, the Miller part of the second stage's input.

## Fix

Not mended, and the pending item ring_switch_offcap stands. On the ring in the tree, with 1.35 um units and the
switches of bits 0 and 1 doubled to keep the bands in order (ring-wide-bank.md), the same run in the ring bench
(`signoff sim signoff/delmash.toml ring --corner C`, offcap_pct) reads 22.6, 26.4 and 21.3 % of C0 (44.5, 42.9 and
44.5 fF) at tt, ss and ff. Shorter plate runs kept clear of the select lines remain the next step.
