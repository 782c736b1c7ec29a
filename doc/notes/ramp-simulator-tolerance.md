# Ramp codes moved by the simulator's truncation tolerance

The converter deck raised ngspice's truncation tolerance from 1 (its own choice once an XSPICE device is present) to the default of 7, which saved a third of the run time and gave the same codes on the run it was tried on (see the note on ramp CPU time). Converting one level of -703.4 mV eight times from reset at tt showed that it does not hold in general. The held sample scattered from -702.28 to -705.57 mV between conversions, and the first conversion after reset came out 2 to 3 backend codes above the others. With `xtrtol=1` the held sample of three conversions was -702.83, -702.73 and -702.74 mV, 0.6 mV from the input (scratch decks written by `scripts/converter_deck.py`, not kept, see the note on the held sample at the first comparison).

The scatter comes from the bootstrap switch's turn-off. The bottom of each bootstrap capacitor is pulled to ground while the input device still connects it to the input, so the inputs dip by 25 to 50 mV through the 100 ohm source while the gates are falling, and how much of that dip each plate keeps depends on picoseconds of edge timing that a loose tolerance does not resolve.

The deck then went back to `xtrtol=1`. On part 4 of the ramp this moved the local INL at tt from 1.31 to 1.04 LSB, and one part costs about 1.3 times the CPU time (408 s against 313 s at tt, 401 s against 293 s at ss, `signoff sim signoff/ardent_pipe.toml ramp --corner tt --at part=4 -j 1` and a scratch copy at `xtrtol=1`).

## After the switch fix

The bootstrap switch now opens without dragging the inputs (bootstrap-switch-turn-off.md), and the deck was tried again at looser tolerances on ramp part 4 at tt and ss and on part 8 at tt. The part 4 runs with the new switch at `xtrtol=1` are `signoff sim signoff/ardent_pipe.toml ramp --corner tt,ss --at part=4 -j 2`. The others are scratch copies of the same bench with only the option changed (`build/scratch/ramp/ramp_scratch.py`, not kept), all schematic. The first-cut switch was run the same way for comparison. Times are ngspice's elapsed time, with two to six other single-thread simulations on the machine, so the iteration count is the steadier measure of cost.

| Switch, corner | xtrtol | Codes | Local INL | Latency | Handover margin | Idle | Coarse step | Time | Accepted, rejected points | Iterations |
|---|---|---|---|---|---|---|---|---|---|---|
| first cut, tt | 1 | 62 556 193 688 325 817 456 934 | 1.346 LSB | 25.251 ns | 32.964 ns | 25.897 ns | 50.025 mV | 425 s | 12080, 3678 | 60593 |
| first cut, tt | 3 | 62 556 193 688 325 817 456 934 | 1.346 LSB | 25.540 ns | 32.769 ns | 25.686 ns | 50.011 mV | 317 s | 8490, 2059 | 44324 |
| new, tt | 1 | 62 556 193 688 325 817 456 934 | 1.346 LSB | 25.242 ns | 32.947 ns | 25.877 ns | 50.037 mV | 437 s | 12125, 3691 | 60932 |
| new, tt | 3 | 62 556 193 688 325 817 456 934 | 1.346 LSB | 25.448 ns | 32.838 ns | 25.754 ns | 50.011 mV | 308 s | 8506, 2072 | 44398 |
| new, tt | 7 | 62 556 194 688 325 816 457 933 | 1.809 LSB | 26.206 ns | 32.435 ns | 25.366 ns | 50.064 mV | 219 s | 6390, 937 | 32622 |
| new, ss | 1 | 68 555 198 684 327 814 457 927 | 0.398 LSB | 37.696 ns | 23.007 ns | 11.970 ns | 50.750 mV | 429 s | 12147, 3879 | 62777 |
| new, ss | 3 | 68 555 198 684 327 814 457 927 | 0.398 LSB | 37.945 ns | 22.861 ns | 11.799 ns | 50.746 mV | 279 s | 8133, 2085 | 43705 |
| new, ss | 7 | 68 555 198 684 328 813 457 926 | 0.792 LSB | 39.086 ns | 22.387 ns | 11.349 ns | 50.863 mV | 193 s | 6093, 620 | 30181 |
| new, tt, part 8 | 1 | 125 620 257 752 388 880 520 997 | 1.786 LSB | 25.210 ns | 32.954 ns | 25.890 ns | 50.040 mV | 523 s | 12687, 3721 | 62849 |
| new, tt, part 8 | 3 | 125 620 257 752 388 880 520 997 | 1.786 LSB | 25.519 ns | 32.858 ns | 25.783 ns | 50.029 mV | 427 s | 9046, 2096 | 46319 |

At `xtrtol=3` every code equals the `xtrtol=1` run at both corners and in part 8 (the part that releases reset on a rising edge), with 26 to 30 % fewer Newton iterations, so the deck now uses 3. The latency comes out 0.2 to 0.3 ns longer at 3. At 7 three or four codes per part still move by 1 LSB, and not because of the sample. The coarse done comes 0.4 ns later in every conversion and the whole latency 1 ns later, so the comparator's regeneration and the amplifier's timing are what a tolerance of 7 resolves too coarsely, and the residue at handover moved by up to 0.56 mV. Note that the first-cut switch gave the same codes at 3 as at 1 on this part too, so part 4 alone does not show that the switch fix was needed for `xtrtol=3`. What the fix removed is the scatter between conversions of one level.
