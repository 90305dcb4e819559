# Pump currents took 33 CPU seconds for 64 codes

The model bench measures the pump's up and down currents for every code with vctrl held at 0.85 V. An operating point for each code with the switches held, three pumps in the deck (up, down and off), took 33 CPU seconds at tt, because ngspice needed dynamic gmin stepping at almost every code. A transient stepping the code every 20 ns was cheaper but wrong by up to 35 %: the DAC units share mirror gates of several pF that settle for hundreds of nanoseconds after a code changes.

Newton fails from zero because the replica amplifier's output (the dump node) starts far from vctrl. With a nodeset of the dump node at 0.85 V each point converges directly. The codes now run as one DC sweep of a source that sets the six code bits in Gray order, so one unit switches at each point, with the up and down pumps in the deck and the leakage (pump and vforce off) taken by a single operating point in the vforce deck. The sweep takes 10 CPU seconds at tt and 2 at ss, and agrees with the operating points of each code within 0.005 %.
