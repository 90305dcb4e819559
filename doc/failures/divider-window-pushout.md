# Retimer window sweep failed every falling data edge

The window sweep of the divider bench judges a clock edge bad when fb switches more than 10 % later than its usual
delay. The first version of the script took the usual delay as the median over every clock edge that the sweep's
falling data edges were nearest to. Those edges include the ones where fb rises (the data was still high at the
clock edge), which take 94 ps, and the ones where fb falls, which take 134 to 137 ps. The median of the mix was
94 ps, so every falling fb edge counted as pushed out, and the script stopped on a sweep that seemed not to reach
past the window (tt, fast setting).

The median is now taken separately for rising and falling fb. The same run then reads, for falling data, 89 ps of
setup and -70 ps of hold at ckbuf, and a known-answer test with late fb edges inside the window covers the case.
