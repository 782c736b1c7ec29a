# Small ramp steps and a fixed reset phase

Each part of the ramp used to convert eight neighbouring levels 24.9 mV apart, so a sampling switch that settles to only 95 % (15 kohm instead of 150 ohm) left 1.3 mV of the previous sample and passed, while a full-scale 2 MHz input steps by up to 494 mV. Every part also released `rst_n` at 2 ns, before the first falling `clk` edge, so no bench saw a release at another phase of `clk`.

## Level order

The 64 levels are the same as before. They form eight blocks of 199.2 mV, each shifted by its own multiple of 6.25 mV, and part p now takes the p-th level of every block. A part therefore spans the whole input range and lands on eight different places within the coarse step, one for each block shift. The blocks are visited in the order 1, 5, 2, 6, 3, 7, 4, 8, so successive samples in a part are 566 mV apart or more. `scripts/make_ramp_levels.py` refuses a level beyond +-784 mV and a step below 0.5 V.

The local INL still fits a line to the part's codes against its levels, so the order within a part does not change it, and the coarse-step figure averages over conversions without assuming any order (both are tested on shuffled levels). Because a part now spans the full scale, its line also takes in errors that change across the full scale, which the old parts of 174 mV did not see. Part 4 at tt went from 0.583 LSB to 2.068 LSB.

## Reset on a rising edge

Part 8 releases `rst_n` exactly on the rising `clk` edge at 30 ns. The synchroniser then takes the falling edges at 55 ns and 105 ns, and the first sampling edge is at 130 ns instead of 80 ns. The deck places the levels from that schedule, and the bench finds the first sampling edge from the waveforms (the first rising `clk` after `rst_sync_n` rises) and stops if the two differ by more than 1 ns. Each code is read at the second rising edge after its sampling edge, the first conversion after reset included.

## Idle time

The ramp prints `idle_ns`, the shortest time in the part from `amp` falling (about 5 ns after backend done) to the next `amp` rising. This is the time the amplifier's reset has, and the residue bench's memory case must run at the shortest value seen at each corner.

## Results

Parts 4 and 8 come from `signoff sim signoff/ardent_pipe.toml ramp --corner tt --at part=4,8 -j 2`, the other tt parts from the same command with `--at part=1,2,3,5,6,7`, and the ss and ff rows from `--corner ss --at part=4 -j 1`, `--corner ss --at part=8 -j 1` and `--corner ff --at part=4 -j 1`. All are schematic runs with one reset synchroniser in clock_gen, and every code was valid at its read edge.

| Corner, part | Reset released | First sampling edge | Local INL | Latency | Handover margin | Idle | Coarse step | CPU |
|---|---|---|---|---|---|---|---|---|
| tt, 1 | 2 ns | 80.05 ns | 1.169 LSB | 25.280 ns | 33.630 ns | 26.610 ns | 50.549 mV | 263 s |
| tt, 2 | 2 ns | 80.05 ns | 1.653 LSB | 25.257 ns | 33.478 ns | 26.412 ns | 50.529 mV | 259 s |
| tt, 3 | 2 ns | 80.05 ns | 1.585 LSB | 25.331 ns | 33.625 ns | 26.587 ns | 50.545 mV | 285 s |
| tt, 4 | 2 ns | 80.05 ns | 2.068 LSB | 25.169 ns | 33.653 ns | 26.562 ns | 50.570 mV | 290 s |
| tt, 5 | 2 ns | 80.05 ns | 1.584 LSB | 25.222 ns | 33.686 ns | 26.620 ns | 50.551 mV | 284 s |
| tt, 6 | 2 ns | 80.05 ns | 1.331 LSB | 25.264 ns | 33.603 ns | 26.557 ns | 50.634 mV | 273 s |
| tt, 7 | 2 ns | 80.05 ns | 2.000 LSB | 25.282 ns | 33.672 ns | 26.619 ns | 50.546 mV | 289 s |
| tt, 8 | 30 ns, on a rising edge | 130.05 ns | 1.674 LSB | 25.258 ns | 33.485 ns | 26.450 ns | 50.575 mV | 300 s |
| ss, 4 | 2 ns | 80.05 ns | 3.371 LSB | 32.208 ns | 29.127 ns | 18.098 ns | 51.269 mV | 183 s |
| ss, 8 | 30 ns, on a rising edge | 130.05 ns | 2.285 LSB | 31.927 ns | 29.311 ns | 18.269 ns | 51.206 mV | 275 s |
| ff, 4 | 2 ns | 80.05 ns | 2.012 LSB | 20.768 ns | 36.585 ns | 31.682 ns | 49.716 mV | 192 s |

Part 4 at tt gave the codes 68 555 195 686 325 816 456 930, and part 8 gave 131 619 258 750 389 878 520 993. The shortest idle is 18.1 ns at ss, 26.4 ns at tt and 31.7 ns at ff, and the residue bench's memory case should use these. The ss miss in part 4 is most likely the one already listed in `signoff/pending` (residue gain 5.69 against the weight of 32), which we did not check further. Only parts 4 and 8 have been run at ss, and only part 4 at ff, with the new order.

In seven of the eight tt parts the largest deviation from the line was the first conversion, which is also the level nearest negative full scale. Repeating -703.4 mV eight times from reset (see ref_network-vcm-drift.md) gave 68 or 67 for the first conversion and 65 for most later ones. With tighter simulator tolerances the first conversion is no different from the later ones (see the note on the held sample at the first comparison), so that spread was the deck's `xtrtol` of 7 and not the coarse stage. The deck then went to `xtrtol=1` (now 3), and the figures in the table above were taken before that change.
