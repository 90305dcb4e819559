# Pump dump offset at the fast and hot crossing

The pump bench at the crossing ff, 125 C, 1.71 V (`signoff sim signoff/delmash.toml pump --corner ff --at temp=125
--at vdd=1.71`, schematic, 16 mismatch samples, on commit f5c9581 with that crossing's lock codes 7 and 16) misses the
dump_offset row: the worst sample (7) sits 6.66 mV from vctrl at 0.35 V, and 6 of the 16 samples exceed 5 mV. The same
sample is 2.7 mV off at 0.85 V and 2.1 mV at vdd - 0.35 V. At ff, -40 C, 1.89 V the worst over the same samples is
3.97 mV. The worst static phase at the crossing is 65.8 ps, inside the 120 ps of static_phase_mismatch, since its
codes carry 3.6 and 8.3 uA (on codes 4 and 8, the ff range, it read 112.1 ps).

At 0.35 V the replica amplifier runs on its PMOS input pair alone, and the offset is that pair's mismatch against
its gain at 125 C and 1.71 V; the share of threshold mismatch, of the tail's headroom and of the folded load was not
separated. A larger PMOS pair lowered the offset at the low end before, at the cost of load on vctrl
(filter-c2-amplifier-load.md: W 48 against W 24 took the worst sample from 3.8 to 3.0 mV at tt).

## Fix

A scratch run of the bench's deck without mismatch (ff, 125 C, 1.71 V, code 7, with the pump unit at 1.0 uA) put the
dump node 4.77 mV below vctrl at 0.35 V, so most of the offset was systematic. The sink diode (Mds) sat at 0.644 V
and the output device's gate (the first stage's output, Mon) at 0.544 V. The 100 mV between the mirror's two
drains becomes an offset through the mirror's and the PMOS pair's output resistance. The gap grows with
temperature because the short output device (L 0.5) at 20 uA loses more gate voltage than the long sink diode
(L 8) at 5 uA. At -40 C the gap was 21 mV and the offset -0.29 mV.

The output stage now runs at 40 uA (Mol W 32, eight fingers) with Mon at W 6.5, so that its gate sits close to the
sink diode's voltage at the low end over temperature. Without mismatch the offset at 0.35 V is now -1.12 mV at
ff, 125 C and +0.34, +0.32 and +0.28 mV at ff, tt and ss (commit 05579bf). The output stage's gm rises, and the replica amplifier's
step overshoot is 0.0, 0.0 and 5.1 % at tt, ss and ff (pump_amp bench on commit 05579bf, against 20 %).

On commit 05579bf the pump bench at the crossing (`signoff sim signoff/delmash.toml pump --corner ff --at
temp=125 --at vdd=1.71`, schematic, 16 samples, codes 7 and 16) gives a worst dump offset of 3.37 mV (sample 10,
0.35 V), and the row's corners give 3.95, 3.53 and 4.07 mV at tt, ss and ff, each worst at vdd - 0.35 V. The
worst static phase at the crossing is 55.8 ps. Since the offset moves the static phase at 0.35 V by about -12 ps
per mV, the fix cost about 15 ps at ff code 4, which the shorter detector overlap gives back
(pump-static-phase-mismatch.md).

At the slow and cold crossing, ss, -40 C, 1.71 V, the same bench on the ss lock codes 8 and 17 (commit aae8f68, before
the ranges were keyed by temperature and supply) gave a worst dump offset of 4.88 mV and a worst static phase of
144.6 ps (sample 9; 1 of 16 over 120 ps). That crossing has no lock code range of its own, since the benches stop
there on the vforce tap before the sequencer's mirror runs (vforce-tap-ss-cold.md), so the codes of that run are not
known to be the crossing's.
