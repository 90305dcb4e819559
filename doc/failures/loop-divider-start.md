# Loop phase step missed after a change of reference delay

The loop bench finds the reference delay for the 1 ns phase step from the fb edges of its last preset run, which
runs with no delay, and then runs the whole loop with the delay. In one tt run the first comparison showed
+2335 ps instead of -1000 ps. The divider had started differently: the preset run's fb edges came at 3.575 and
13.375 ns, the loop run's at 3.576 and 6.810 ns, so every later fb edge had moved by 3.2 ns. The divider's
cells leave the operating point in a state that the smallest difference in the first nanoseconds can change, and
the delayed sine gave the reference buffer, and through the package the supply, a different start.

The sine of the loop deck is now the same in every run for its first 10 ns, and takes the delay between 10 and
50 ns by a small change of frequency with a continuous phase (at most 12.5 % for half a period). In a check at tt
the preset run and the loop run then gave the same fb edges (3.575, 6.809 and 56.534 ns in both), and the first
comparison came at -996 ps. The bench still fails when the first comparison is more than 50 ps from -1 ns.
