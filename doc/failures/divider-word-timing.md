# Divider reads its word while the logic changes it

A cycle model of the three-cell chain, with the modulus bits wired straight to the cells' program inputs, counted 11
for 15, 10 for 14 and 8 for 12 when the word changed every cycle. The cells read their bits during their own
end-of-cycle pulses, which fall from one to four input periods after the divider output. The retimed output fb
follows one period later and the logic changes the word a register delay after fb, so the first cell read the new
bit and the third cell the old one, or the reverse, depending on the input frequency.

The divider now loads the word into a four-bit register (kit flip-flops) on the rising edge of the second cell's
modulus output, one input period before the divider output. Every cell then reads the same word, which the logic
set in the previous cycle, so the modulator's word takes effect in the cycle after the next fb edge. In the cycle
model this counts every sequence of moduli 4 to 15 right, from any start state.
