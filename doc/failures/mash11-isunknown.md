# mash11 reset test and $isunknown in Icarus

The first run of the reset test reported unknown outputs on every sample although the printed values were all known
(modulus 1100, y 000). Icarus 13 returns 1 from `$isunknown` when its argument is a concatenation, even when every bit
is 0 or 1. The same call on each signal alone returns the right answer. The testbenches now test each output on its
own. The reset test also requires the outputs to be unknown before reset, which shows that it can detect an unknown.
