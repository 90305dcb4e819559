# Ring bench lost its measures in band 0

The first ring bench measured frequency and duty on clk_out after the clkbuf_16 with its 500 fF load. In band 0 above about 2 GHz the output no longer crosses half the supply, so the measures failed and the run was voided.

The fix measures frequency on ring node p1 and measures duty on clk_out only for bands below 1.6 GHz. A band with no duty figure is written with duty -1 in bands.txt.
