# Ramp codes moved by the simulator's truncation tolerance

The converter deck raised ngspice's truncation tolerance from 1 (its own choice once an XSPICE device is present) to the default of 7, which saved a third of the run time and gave the same codes on the run it was tried on (see the note on ramp CPU time). Converting one level of -703.4 mV eight times from reset at tt showed that it does not hold in general. The held sample scattered from -702.28 to -705.57 mV between conversions, and the first conversion after reset came out 2 to 3 backend codes above the others. With `xtrtol=1` the held sample of three conversions was -702.83, -702.73 and -702.74 mV, 0.6 mV from the input (scratch decks written by `scripts/converter_deck.py`, not kept, see the note on the held sample at the first comparison).

The scatter comes from the bootstrap switch's turn-off. The bottom of each bootstrap capacitor is pulled to ground while the input device still connects it to the input, so the inputs dip by 25 to 50 mV through the 100 ohm source while the gates are falling, and how much of that dip each plate keeps depends on picoseconds of edge timing that a loose tolerance does not resolve.

The deck now keeps `xtrtol=1`. On part 4 of the ramp this moved the local INL at tt from 1.31 to 1.04 LSB, and one part costs about 1.3 times the CPU time (408 s against 313 s at tt, 401 s against 293 s at ss, `signoff sim signoff/ardent_pipe.toml ramp --corner tt --at part=4 -j 1` and a scratch copy at `xtrtol=1`).
