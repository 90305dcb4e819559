# Block runs took twice the CPU in the signoff run folder

A ring run of 60 ns took 22.6 CPU seconds in the bench folder and 13.0 seconds with the repository's .spiceinit copied beside the deck, for the same wall time. ngspice reads .spiceinit only from its working folder, and signoff's run folder has none, so each run took as many threads as the machine has.

benches/spice.py now copies the repository's .spiceinit (num_threads=1) into the run folder before the first deck, so every bench that uses its Runner runs one thread a deck.
