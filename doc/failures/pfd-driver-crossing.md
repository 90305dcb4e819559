# Detector drivers crossing at mid rail

The first drivers made up, upb, dn and dnb with matched inverters and a weak cross-coupled pair, so each pair
crossed at half the supply. At that point both PMOS steering switches are off (their sources sit near vctrl + 0.15 V)
and so are both NMOS switches. The sum nodes then collapse during every edge and the charge to restore them comes
from vctrl. With ref and fb in phase the net charge was -0.6 fC a cycle at tt, about 86 ps of static phase.

Skewing the inverter strengths balanced the charge at 0.85 V but moved it to -0.12 to +0.28 fC over vctrl at tt and
to +-0.2 fC at ss and ff, because the error came from where the crossing sat relative to the sum nodes.

The drivers are now make-before-break: up = q AND q delayed, upb = NOR of the same two, so up and upb are both low
for two inverter delays at each edge and one PMOS switch always conducts. dn and dnb use OR and NAND and are both
high at each edge. The net charge at held vctrl and zero offset is now +0.20, -0.08 and +0.05 fC at 0.35, 0.85 and
1.45 V at tt after the amplifier settles (schematic, scratch run, 100 ns settling).
