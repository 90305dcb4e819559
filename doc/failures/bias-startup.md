# bias start-up

The first start-up circuit failed at the ss process corner at -40 C. Its pull-down (M6, W=4 L=0.5) could not hold the start node low against the pull-up at the cold threshold voltage, so the injector stayed on and tied vp to vn. The beta multiplier settled at about 0.7 uA a sink instead of 10 uA, and the bench printed startup_ok = 0 (signoff sim with `--at temp=-40` at ss, schematic).

A second version widened M6 to W=10 but kept the injector from vp to vn. On a 100 us supply ramp it held vp at vn while the start node was high, so the multiplier did not run until vdda reached about 1.55 V at ff -40 C and between 1.54 and 1.71 V at ss -40 C, too close to the 1.71 V minimum.

The fix connects the injector (M7, W=0.42 L=4) from vp to vssa and widens the PMOS mirror (M1, M2) to W=8 nf=2. The multiplier now runs from vdda of about 1.05 V at ff -40 C and 1.1 V at ss -40 C on the slow ramp, and every corner and ramp (10 ns, 1 us, 100 us) settles to the same currents.
