# Model bench over its CPU budget on the extracted ring

On the extracted ring the model bench takes 5.9, 7.3 and 5.9 CPU minutes at tt, ss and ff (printed cpu_s in the CI
run of commit 0f1989b, eight runs sharing the cores) and 6.3 minutes at ss alone on an idle machine (`time signoff
sim signoff/delmash.toml model --corner ss`), against 5 minutes a corner. The ring table takes about nine tenths of
it.

The cause is the drawn ring's wiring. It loads each node with 11 to 14 fF that no bank switch removes, so the bank's
ratio falls to about 2.4 and adjacent bands overlap by 400 to 770 %. More bands then run within the output range at
the search level and must be measured at every level: 13 at tt (bands 3 to 15), 14 at ss (0 to 13) and 9 at ff (7
to 15), against 10, 12 and 5 on the schematic with the fixed unit. At ss the table makes 51 ngspice runs, 18 of
them repeats of bands whose two periods still differed, most often bands 1, 3 and 5, which follow a switch of
bit 1 or bit 2 turning off.

Two changes were tried on the model bench at ss and dropped, since neither cut its cost.

| Change | Repeated runs | Time points in the ring table |
|---|---|---|
| None (CI run) | 18 of 51 | 180,000 |
| First guesses fitted to the extracted ring (1.15 GHz, span 0.42, rise 1.7) | 18 of 51 | 168,000 |
| Plate settling skip of 12 ns in place of 4 ns | 2 of 35 | 252,000 |

The figures of both tries stayed within 0.02 us, 0.03 MHz and 0.4 dB of the CI run's. The bench is listed in
signoff/pending (bench_cpu). A larger bank, which would restore the ratio and leave fewer bands in range, is
the candidate; it needs a new layout of the bank and a new run of every ring row.

The ring bench, which measures every band at three levels, also takes longer on the extracted ring: 3.2 CPU minutes
at ff alone (`time signoff sim signoff/delmash.toml ring --corner ff`) against its 3, and it stands in the same
pending item.
