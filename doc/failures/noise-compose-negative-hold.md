# Noise bench lost a hold point at the cold crossing

In the crossings run of commit 6831ccd (`make crossings`, ss, -40 C, 1.71 V) the noise bench stopped with
"noise_cycle_b4_0.95: 23 noise runs for 24 points". The ring's p1 undershoots ground there, so one of the 24 hold
voltages of the cycle was negative (-2.8 mV after +7.2 mV). benches/noise.py wrote the holds into the deck as
`compose hold1 values ... 0.00718655929 -0.00282358831 ...`, and ngspice reads a space and a minus sign between two
numbers as a subtraction, so the vector held 23 values and the deck ran 23 noise analyses.

Each value is now written in brackets, which ngspice reads as separate entries (checked with a three-value compose
of 0.5, -0.25 and 0.125 in ngspice, which gave three entries with brackets and two without). The typical corner had no
negative hold, and `signoff sim signoff/delmash.toml noise --corner tt` gave 62.945 ps again (cpu_s 466.9). At
ss, -40 C, 1.71 V the bench now runs through and reads 79.2 ps (76.5 with dither on): word 6.00 in band 4, code 4,
vctrl 0.757 V, fc 1.54 MHz, fraction 3/8, with the ring's bias chain at 54.9 ps, the bias cell 48.0 ps, MASH 27.7 ps
and the ring's stages 12.8 ps (cpu_s 477.4, schematics with the extracted ring).
