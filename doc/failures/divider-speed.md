# Divider slower than the fastest ring band

The divider bench drives the chain from ring node p2 at band 0 with vctrl at 1.2 V. The ring schematic runs there
at 2.88 GHz at tt, 2.23 GHz at ss and 3.78 GHz at ff, well above the 1.7 GHz that the divider was first sized for.
At those frequencies the first cell miscounts every modulus (divider bench, schematic, all three corners), while
the slowest band (band 15, vctrl 0.5 V, 0.32 to 0.40 GHz) counts every held modulus and every period of the
sequences across 7 and 8 right. At the fast setting the first cell miscounts: the second cell's modulus output reaches the first cell later than one input period
after q1 rises, so the first cell sees it at two of its edges and gives two output pulses per cycle (periods of 3
and N - 3). With a 50 Ohm pulse source the same schematic counts right at 2.5 GHz and fails at 3.5 GHz at tt, and
nearly works at 3.5 GHz at ff (short debug runs of the first 16 to 28 periods only).

The critical path is q1 rising, the second cell's clock, its end-of-cycle flop and output inverter, and the first
cell's input gate, all within one input period. Taking q from the dynamic node of the third stage, with no
inverters before the next cell's clock, and moving the hold from the input stacks to the evaluate stacks (en)
raised the limit from under 2.5 GHz to about 2.6 to 2.8 GHz at tt. Reaching the fastest band at every corner needs
the end-of-cycle input of the first cell sampled half a period later (a latch on the opposite phase, as in
Vaucher's cell) or a ring whose band 0 is slower.

The ring now carries a fixed load on each stage node (ring-band0-speed.md), and band 0 at 1.2 V runs at 1.84 GHz at
ss, 2.46 GHz at tt and 3.35 GHz at ff. The divider bench, on the schematic, then counts every held modulus and every
period of the sequences across 7 and 8 right at the fastest and the slowest setting at all three corners, with the
divider itself unchanged. The slow run of the bench used to stop before one whole sequence had been counted, because
it took the ring period at 20 ns while the ring was still settling, so it now measures after 45 ns, in a first run
of 75 ns. A first run of 60 ns held too few periods of the slowest band at tt, and the failed measure voided the run.
