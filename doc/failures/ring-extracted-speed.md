# Extracted ring too slow for band 0's reach at ss

The first drawn ring kept the fixed MIM unit (1.1 x 1.1 um) on each stage node, covered each stage's bank with one
metal 4 plate and ran the node tracks at a 0.6 um pitch next to each other and to pbias. Its extraction put 13.1,
13.0 and 17.3 fF of wiring on p1, p2 and p3 against the 3 fF each of the schematic's wire estimate, and the ring
bench (bias-fed, then the deck of the ring's own configuration) read band 0 at ss at 1.174 GHz at 1.2 V and 1.148 GHz
at 1.1 V, under range_high's 1.2 GHz and band0_reach's 1.21 GHz. That is 0.64 of the schematic's 1.84 GHz.

The fixed unit is gone from the schematic and the layout, each capacitor now has its own metal 4 top plate joined by
a 0.5 um strip along the row's top edge, and the channel's tracks are 0.9 um apart. The wiring on p1, p2 and p3 is
now 10.9, 10.9 and 14.4 fF, and at ss band 0 runs at 1.395 GHz at 1.2 V and 1.367 GHz at 1.1 V (`signoff sim
signoff/delmash_ring.toml ring --corner ss` with the bias-fed deck, extracted ring).
