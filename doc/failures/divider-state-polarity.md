# Inverted state flop in the first div23

The first div23 schematic merged the next-state gate of the state flop into the first TSPC stage but treated that
gate's output as the inverted next state. The gate gives the next state itself, so the flop fed back its own
complement through two inversions too many and the chain stood still with every output low (tt, 1 GHz pulse
input, schematic). The state is now taken from the dynamic node of the third stage, which drives both input gates
directly, and fo comes through two inverters so that the next cell still clocks on q rising.
