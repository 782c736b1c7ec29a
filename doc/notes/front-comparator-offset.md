# Coarse comparator offset with short devices

The first coarse_comparator sizing (input pair 4/0.3 um, latch devices 2/0.15 um) showed an offset of 6.1 mV rms over 12 fixed-seed mismatch samples at tt (`.lib ... tt_mm`, `.option seed=1` to `12`, a slow ramp of 0.5 mV per clock). That is more than twice the 2.7 mV sigma that an 8 mV 3-sigma limit allows.

The kit's Vth mismatch is 3.36 mV um for nfet_01v8 and 5.86 mV um for pfet_01v8, and the model raises it further for short channels (about 1.4 times at L = 0.15 um). The latch devices contributed almost as much as the input pair.

We moved the input pair to 10/0.6 um (6 um2) and both latch pairs to L = 0.3 um. The same check over 16 seeds gives 2.4 mV sigma on the final cell (3 sigma 7.2 mV), and a 1 mV decision still takes 0.32 ns at tt. The input gate area is limited by the coarse top-plate budget, because the attenuation cap shrinks by about 1 fF for every 1 fF of comparator input capacitance.

The block decks behind these figures were scratch decks and are not in the repository.
