# Divider bench counted 4 in every period

The reworked divider bench measures the ring period in a short run and then starts the long counting run from the
same power-up. In its first version the long run followed the short one without `reset`. The word source (an
XSPICE d_state reading states.in) then drove every modulus bit low for the whole run, so the divider divided by 4
throughout, and the bench printed 72 wrong periods at the fast setting and 59 at the slow one (tt, schematic). A
single run of 40 ns on its own counted 5, 5, 5, 8, 6, 9, 7, 10, 11 and 12, as the sequence asks.

The fix reads the circuit again with `reset` before each run and applies the setting's band and vctrl after it.
The count of wrong moduli is back to 0 at tt, ss and ff, at both settings.
