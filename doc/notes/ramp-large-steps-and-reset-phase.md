# Small ramp steps and a fixed reset phase

Each part of the ramp used to convert eight neighbouring levels 24.9 mV apart, so a sampling switch that settles to only 95 % (15 kohm instead of 150 ohm) left 1.3 mV of the previous sample and passed, while a full-scale 2 MHz input steps by up to 494 mV. Every part also released `rst_n` at 2 ns, before the first falling `clk` edge, so no bench saw a release at another phase of `clk`.

## Level order

The 64 levels are the same as before. They form eight blocks of 199.2 mV, each shifted by its own multiple of 6.25 mV, and part p now takes the p-th level of every block. A part therefore spans the whole input range and lands on eight places within the coarse step, 6.25 mV apart. The blocks are visited in the order 1, 5, 2, 6, 3, 7, 4, 8, so successive samples in a part are 566 mV apart or more. `scripts/make_ramp_levels.py` refuses a level beyond +-784 mV and a step below 0.5 V.

The local INL still fits a line to the part's codes against its levels, so the order within a part does not change it, and the coarse-step figure averages over conversions without assuming any order (both are tested on shuffled levels). Because a part now spans the full scale, its line also takes in the coarse array's curvature, which the old parts of 174 mV did not see. Part 4 at tt went from 0.583 LSB to 2.068 LSB, and in both parts that we ran the largest deviation is the first level, the one nearest negative full scale.

## Reset on a rising edge

Part 8 releases `rst_n` exactly on the rising `clk` edge at 30 ns. The synchroniser then takes the falling edges at 55 ns and 105 ns, and the first sampling edge is at 130 ns instead of 80 ns. The deck places the levels from that schedule, and the bench finds the first sampling edge from the waveforms (the first rising `clk` after `rst_sync_n` rises) and stops if the two differ by more than 1 ns. Each code is read at the second rising edge after its sampling edge, the first conversion after reset included.

## Idle time

The ramp prints `idle_ns`, the shortest time in the part from `amp` falling (about 5 ns after backend done) to the next `amp` rising. This is the time the amplifier's reset has, and the residue bench's memory case must run at the shortest value seen at each corner.

## Results

All from `signoff sim signoff/ardent_pipe.toml ramp --corner tt --at part=4,8 -j 2`, schematic, with one reset synchroniser in clock_gen.

| Part | Reset released | First sampling edge | Codes, in order | Local INL | Latency | Handover margin | Idle | Coarse step | CPU |
|---|---|---|---|---|---|---|---|---|---|
| 4 | 2 ns | 80.05 ns | 68 555 195 686 325 816 456 930 | 2.068 LSB | 25.169 ns | 33.653 ns | 26.562 ns | 50.570 mV | 290 s |
| 8 | 30 ns, on a rising edge | 130.05 ns | 131 619 258 750 389 878 520 993 | 1.674 LSB | 25.258 ns | 33.485 ns | 26.450 ns | 50.575 mV | 300 s |

Every code was valid at its read edge. The other parts and corners have not been run with the new order.
