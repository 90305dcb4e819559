# Ring bench measured before the bias settled

Every band of the ring bench starts from a supply ramp. The first version measured the period from 20 ns after power-up, but at vctrl 0.5 V the starving current is mostly the fixed 10 uA part, which charges the gates of the starving devices slowly. The first edge on p1 came 22 ns (ss), 25 ns (tt) and 26 ns (ff) after the ramp, and at ff the period settled within 0.1 % only after about 44 ns. At ff the adaptive stop time of the next band then fell short, and the run failed.

The bench now measures six periods starting 45 ns after power-up, and each stop time allows 18 periods of the previous band beyond that point. The ring still starts on its own, with no enable and no kick, at every corner.
