# Third cell left running under range extension

With m3 low the third cell is bypassed but still clocked by the second cell, so its state when m3 rises again is
arbitrary. In a cycle model that forced the second cell's modin high and let the third cell run, a modulator-like
sequence across 7 and 8 (6, 9, 7, 8, 8, 6, 9, 7, ...) miscounted 39 of 320 periods, and random words 4 to 15
miscounted 47 of 400.

Holding the third cell with q low and its modulus output high fixed it. That is the state the cell has when the word
is loaded in steady operation with all three cells active, and its high modulus output is what the second cell needs
while bypassed, so no separate gate is needed. Holding it with q high instead still miscounted 185 periods of the
modulator-like sequence. The hold input of div23 does this, driven from the inverted m3 bit of the word register.
