# Loop preset biased by the supply step

The loop deck starts the ring with a 5 % supply step (doc/failures/loop-ff-operating-point.md). Behind the package
inductance and the decoupling capacitor, the step couples into vctrl through the pump and ring devices: at tt,
vctrl rose from 0.827 V to 0.842 V within 10 ns and fell back towards vc1 through R1 and C2 over about 40 ns, and vc1
gained 1 mV. The preset runs measure the ring frequency from 50 to 80 ns, where vctrl still stood 1.4 mV above vc1
on average, so the measured frequency read 0.14 % (1.7 MHz) above the frequency at which the loop settles.

Each preset run now takes the window's frequency back to vctrl = vc1, subtracting the ring gain (the secant of
the preset runs, or the table's slope for the first run) times the mean of vctrl - vc1 over the window. At tt the
second preset run then lands within 0.002 % of 1.2 GHz, and at ss and ff within 0.001 %. The model starts from the
transistor loop's own vctrl and vc1, so the part of the kick that remains at the first comparison is in both runs.
