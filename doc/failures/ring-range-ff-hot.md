# Slowest band too fast at ff, 125 C and 1.71 V

The ring bench at the fast and hot crossing (`signoff sim signoff/delmash.toml ring --corner ff --at temp=125 --at
vdd=1.71`, extracted ring with 1.35 um bank units) misses range_low. Band 15 runs 0.695 GHz at vctrl 0.70 V, the
bottom of its reach, against at most 0.6 GHz, while the other rows hold (range_high 2.245 GHz, band_overlap 41.2 %,
band0_reach 2.299 GHz). At ff and -40 C the same band runs 0.537 GHz there.

| Band 15 (GHz) | 0.70 V | 0.85 V | 1.00 V |
|---|---|---|---|
| ff, -40 C, 1.89 V | 0.537 | 0.780 | 0.996 |
| ff, 125 C, 1.71 V | 0.695 | 0.844 | 0.949 |

The model bench at the same crossing (`signoff sim signoff/delmash.toml model --corner ff --at temp=125 --at
vdd=1.71`) locks words 6.00 to 6.13 in band 15 near 0.62 V, below the reach, so every 2 % change from them
recalibrates and relock_us reads 13.64 us. Its bandwidth reaches 3.215 MHz, over the row's 3 MHz.

## Cause

The ring's gain at this crossing is only 0.36 to 1.01 f per volt, so most of its current does not come from vctrl.
The fixed part of the starving current mirrors the bias cell, whose current rises with temperature to 15.2 uA at ff
and 125 C against 10 uA nominal (bias-sink-spread.md), and the low Vt V-to-I already conducts well at 0.70 V when
hot. The bank ratio, 2.53 here, then leaves band 15 too fast at the bottom of its reach. A larger bank would fix
this crossing but brings back the missed overlap of bands 0 and 1 at ss (ring-wide-bank.md).

## Fix

Not mended; it stands in signoff/pending (ring_range_ff_hot). A fixed part that does not rise with temperature, or a
V-to-I whose current at the bottom of the reach is set against temperature, is the next step.
