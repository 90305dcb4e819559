# Pump bench charge lost in the solver's tolerances

The pump bench judges static phase from the net charge of one reference cycle, a few aC (1 ps is 7 aC at 7 uA),
while each pulse moves some fC through the switches. With ngspice's default tolerances (chgtol 1e-14 C, abstol
1e-12 A, reltol 1e-3) the net charge followed the time step. At tt without mismatch and with the same circuit, it
was -7.4 aC with a 5 ps step limit, -77 aC with 10 ps, -297 aC with 20 ps and +107 aC with 50 ps, against +9.3 aC
with reltol 1e-4, abstol 1e-14 and chgtol 1e-18, which no smaller step or tolerance changed (scratch runs,
schematic). The first bench ran with a 5 ps step limit, about 2 ps off at tt in this case.

The bench now sets reltol 3e-4, abstol 1e-14 and chgtol 1e-18 and lets the step follow the circuit (step limit
1 ns). A cycle then costs about 750 time points, most of them at the rising edges, and the cycle-to-cycle noise is
under 2 aC. Loosening trtol to 12 saved a quarter of the time but at ff gave single cycles wrong by up to 0.14 fC
(sample 13 at 0.85 V: +2 aC against -135 aC with tight settings), so the default trtol stays.
