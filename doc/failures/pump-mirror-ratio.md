# Pump mirror ratio from width scaling

The first DAC draft scaled each bit's current source by its width alone (a W=2 unit against a W=20 diode). In the
scratch DC run at ff the unit then carried 0.80 uA instead of 0.50 uA, and the NMOS unit 0.37 uA, because the narrow
device has a different threshold from the wide diode.

The diode and every bit are now built from identical 2 um PMOS and 1 um NMOS fingers (nf = number of units), so the
ratio holds to about 1 %: 6.99 uA at code 14 with a 5 uA reference at tt, ss and ff (schematic, DC run with bench
current sources).

With the unit at 1.0 uA every unit is two of the same fingers and the diodes have twenty, so the ratio still comes
from finger counts alone (13.85 uA up and 13.90 uA down at code 14 with a 10 uA reference, DC run at 0.85 V, tt,
schematic).

The planted fault tests/faults/pump_mirror_half.patch halves the bits for the same reason by their finger count.
Since bit 0 now has two fingers, it keeps one, and every bit carries half its current (0.50 uA for code 1 in the
same DC run).
