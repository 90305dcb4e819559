# Detector reset pulse too long at ss

The detector's reset ran from the NAND of both flip-flop outputs through two delay inverters into the reset NAND.
With coincident inputs the up pulse was 320 ps and the dn pulse 471 ps wide at ss (mean 396 ps, reset 357 ps),
against 244 and 366 ps at tt and 189 and 284 ps at ff (schematic, scratch pulse-width run, no mismatch). The pump
steers each current onto vctrl for about the mean of the two widths, since up and dn differ only by the
make-before-break overlap of the drivers (two inverter delays at each edge). A current mismatch of 5 % then cost
about 20 ps at ss, and the pump's noise was on for as long.

Removing the two delay inverters alone gave a mean of 316 ps at ss and 185 ps at ff. At ss, 143 ps of the
remaining time went from the reset rising to q falling, because q is pulled down by one minimum-length W 2 device
against a large load. The reset pull-downs (Muqna, Mdqna) are now W 4 and the reset NAND takes both_b directly.

With coincident inputs the pulses are now (schematic, `signoff sim signoff/delmash.toml pump --samples 0`):

| Corner | up (ps) | dn (ps) | Mean, reset_pulse_ps (ps) |
|---|---|---|---|
| tt | 134.6 | 257.8 | 196.2 |
| ss | 172.7 | 326.4 | 249.6 |
| ff | 98.3 | 194.0 | 146.2 |

Over 16 mismatch samples the mean stays within 245 to 254 ps at ss. The pump still reaches its full current
inside the shortest pulse. Between -10, 0 and +10 ps of feedback offset the net charge steps by 0.93 to 1.08 times
Icp x 10 ps at ff and by 0.71 to 1.22 times at tt and ss, in every one of 16 samples, so there is no dead zone. The detector was not run with edges arriving during
its reset, and en low still holds the reset.
