# vforce tap at 0.95 V weak at ss, -40 C and 1.71 V

The model bench at the slow and cold crossing (`signoff sim signoff/delmash.toml model --corner ss --at temp=-40`)
stops while it measures the forcing ladder: "vforce tap 3: resistances 1.38e+05 and 1.67e+03 Ohm". The bench reads
each tap's Thevenin resistance onto vctrl and onto C1 from two operating points and refuses anything over 100 kOhm.
The 0.95 V tap, 0.90 V at a 1.71 V supply, reaches vctrl through 138 kOhm. Its path onto C1 is 1.67 kOhm.

## Cause

The tap sits near mid-supply, where both transistors of the vctrl transmission gate have the least overdrive, and at
ss and -40 C their thresholds are at their highest. The gate onto vctrl is small to keep its leakage low in lock
(vforce-leakage.md). vctrl still follows the C1 tap through R1 (20 kOhm), so the loop may calibrate, but the bench's
bound stops the run first and this crossing has no model figures.

## Fix

Not mended; it stands in signoff/pending (vforce_tap_ss_cold). The vforce bench at this crossing and a wider or low
Vt gate onto vctrl, checked against the hot leakage of vforce-leakage-hot.md, come next.
