# Ring tuning curves fold between 0.5 and 0.6 V at ff

The tuning bench at ff (`signoff sim signoff/delmash.toml tuning --corner ff`, schematic with wire loads) gives bands 0 to 4 a higher frequency at vctrl 0.5 V than at 0.6 V. The ring and tuning benches before the bank plate fix (ring-bank-plate-drift.md) show the same fold, so the fix did not cause it.

| Band | Old ring, 0.5 / 0.6 / 0.7 V (GHz) | New ring, 0.5 / 0.6 / 0.7 V (GHz) |
|---|---|---|
| 0 | 2.234 / 2.033 / 2.292 | 2.261 / 2.096 / 2.333 |
| 3 | 1.507 / 1.333 / 1.644 | 1.547 / 1.380 / 1.671 |
| 4 | 1.183 / 1.174 / 1.496 | 1.258 / 1.214 / 1.521 |
| 5 | 0.858 / 1.039 / 1.362 | 0.916 / 1.067 / 1.381 |

The runs are build/work/ringfix/tun (bands at 0.7, 0.6 and 0.5 V only) and tune_ff. This looks like the small-swing mode of ring-small-swing.md reached at a lower starving current than the ring bench's three points cover, but neither the node swing nor the bias at 0.5 and 0.6 V was looked at. The ring bench's rows use 0.5, 0.85 and 1.2 V and do not see the fold. The gain there changes sign, which would matter if a loop at ff ever settled in bands 0 to 4 below 0.6 V. It is not fixed.
