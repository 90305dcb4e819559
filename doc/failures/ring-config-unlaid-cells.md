# range_high in the ring's configuration judged on unlaid cells

signoff/delmash_ring.toml first ran the ring bench of signoff/delmash.toml (benches/ring.sp), which feeds the ring
from the bias cell and loads it with the output buffer and the retimer. Those three cells have no layout, so
range_high failed there with "bias, outbuf, retime has no layout yet; met on the schematic". The row is held on the
extracted ring alone, so the configuration now lists the ring only and runs benches/ring_alone.sp: every band at
vctrl 1.2 V with 10 uA sunk from iring (the bias cell's design current; the bias bench reads 9.5 to 10.7 uA over the
corners) and the 2/0.15 and 1/0.15 inverters of the output buffer's and retimer's inputs on p1 and p2.
