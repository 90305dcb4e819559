# Loop reference edge drifting during the phase step

The reference buffer is an inverter self-biased through about 160 kOhm of res_high_po behind a 1 pF coupling
capacitor. Its operating point with no input sits at the inverter's threshold (0.78 V at tt), while with the 1 Vpp
sine the input node settles to 0.835 V, so a sine that starts at t = 0 moves the buffer's bias with a time constant
near 100 ns. In a 2 us run of the buffer alone at tt, the reference edge started 1137 ps behind the sine's rising
zero and settled at 931 ps, and 112 ps of that drift was still to come when the loop deck arms the detector at
about 60 ns. The transistor loop would then see a reference phase ramp on top of the 1 ns phase step, which the
model does not have.

The loop bench now runs the buffer alone (benches/loop_reference.sp, loaded by the detector) for 1.5 us and presets
every inner node of the buffer in the loop deck with an `.ic` taken at a rising zero of the sine, which is where
the loop deck's sine starts. The bench fails if the edge still moves by more than 5 ps over the last 200 ns of the
buffer run. With the preset, the reference edge of the loop deck's preset
runs stays within 1 ps from 20 ns on at tt. The buffer run takes 14 s (tt) to 22 s (ff) of CPU, and the same deck
runs at ss and ff.
