# Output buffer duty cycle off at 1.2 GHz

With a plain second inverter (nfet W=2, pfet W=4) into the clkbuf_16, clk_out had a duty cycle of 34 % near 1.2 GHz at tt, ss and ff, although the ring node and both inverter outputs were within 2 % of 50 %. The clkbuf_16 cannot swing 500 fF from rail to rail at this rate (0.19 to 1.16 V at ss), and its rising edge is the slower one, so its own distortion sets the duty.

A fixed skew of the second inverter could not hold every corner. With nfet W=0.9 and pfet W=6 the duty was 47.5 % at tt but 73 % at ss, because at ss a small change of the input duty moves the output duty about five times as much.

The fix closes a slow loop around the buffer. The output is averaged by res_high_po and a MIM capacitor (about 5 ns), and the average drives a footer nfet under the second inverter's pull-down. A high output duty strengthens the pull-down and shortens the high time at the clkbuf_16 input. Near 1.2 GHz the duty is then 48.4 % at tt, 52.4 % at ss and 44.9 % at ff (1.30 GHz at ff), in short schematic runs of the ring with outbuf.
