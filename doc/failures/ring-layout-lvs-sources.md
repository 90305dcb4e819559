# Ring layout: two NMOS sources left open

The first match of the drawn ring against circuits/ring.sch failed with 45 nets in the layout against 43 in the
schematic: the sources of M6 (the nbias diode) and M7 (its mirror to pbias) had no line to the vssa rail, so each
stood as a net of its own. Both now drop to the rail like every other NMOS source, and netgen matches the layout.
