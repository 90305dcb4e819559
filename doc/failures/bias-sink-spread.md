# bias sink current over temperature

The beta multiplier runs near weak inversion, so its current rises with absolute temperature. With a 10.2 kOhm degeneration resistor the ring and amplifier sinks reached 15.2 uA at the ff process, 1.89 V and 125 C, just over the bench's 50 % window around 10 uA, while ss at -40 C gave 7.6 uA (signoff sim `--at temp=125` at ff, schematic).

The degeneration resistor was raised to two res_high_po_0p35 segments of L=4.4 (about 11 kOhm), which centres the spread. The sinks now read 9.7 uA at tt, 7.1 uA at ss -40 C and 14.1 uA at ff 125 C. The fixed part of the ring current still moves by about +/- 35 % over temperature, which the ring has to allow for.
