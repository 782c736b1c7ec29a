# The held sample at the first comparison

After the sampling edge the bootstrapped switches open, the coarse top plates (`ctp`, `ctn`) hold the input, and the coarse comparator fires about 0.35 ns after that. In whole-converter runs at -703.4 mV the plates read about 33 mV less negative at the first comparator clock than at the sampling edge, and the reading alternated by about 4 mV between even and odd conversions (see ref_network-vcm-drift.md). We traced both to the coarse comparator's kickback and to the instant at which the plates were read. The sample the converter actually holds does not move, and no circuit change was made.

## How we measured

Every figure below comes from a scratch deck (tt unless stated, schematic, not kept) written by `scripts/converter_deck.py` with inner nodes saved: the plates, the two switches' gates, bootstrap cap nodes and inputs, the array's bottom plates and trial bits, the parity, the comparator's tail and integration nodes, and the residue core's source and far-plate nodes. It converts -703.4 mV eight times from reset with the deck's own tolerances. The eight conversions took 281 s of CPU. We read the differential at fixed times after the `clk` crossing of each sampling edge (`e`) and around the first rise of `clkc`.

The switch is still on 0.2 ns after the edge. `track` crosses mid-supply 0.35 ns after `clk`, and the gates are down about 0.15 ns later, so the -703.40 mV read at 0.2 ns is the input being tracked.

## What does not move the sample

We checked each candidate against the same runs.

| Candidate | Measured |
|---|---|
| Bootstrap recharge | boot to base 1800.0 mV in the hold before every edge, on both sides |
| Tracking time | track rises 24.6 ns before every edge, in even and odd conversions alike |
| Bottom plates at the edge | A halves 1349.6 to 1349.9 mV, B halves 450.0 to 450.1 mV (vrefp 1349.7 mV), every trial bit low |
| Switch turn-off | each plate drops by about 16 mV and the differential moves by +0.6 mV (tight tolerances, see below) |
| Residue core gates | `amp` low, sources held, plates still within 0.05 mV from 0.3 ns after the turn-off to the first `clkc` |

## Cause of the 33 mV

The held differential is stable from the end of the turn-off until `clkc` rises. Within 0.1 ns of that rise it moves by about 30 mV toward zero, and it comes back when the comparator resets.

| Conversion | 0.05 ns before `clkc` | At the `clkc` crossing | 0.2 ns after `clkc` | Residue at handover |
|---|---|---|---|---|
| 0 (even) | -702.28 mV | -702.12 mV | -673.46 mV | -1.95 mV |
| 1 (odd) | -704.72 mV | -698.88 mV | -675.22 mV | -4.33 mV |
| 2 (even) | -704.22 mV | -701.11 mV | -675.15 mV | -3.79 mV |
| 3 (odd) | -704.71 mV | -698.35 mV | -675.62 mV | -4.30 mV |
| 4 (even) | -705.57 mV | -701.84 mV | -676.81 mV | -5.38 mV |
| 5 (odd) | -704.62 mV | -698.86 mV | -675.12 mV | -4.13 mV |
| 6 (even) | -704.05 mV | -700.74 mV | -675.01 mV | -3.62 mV |
| 7 (odd) | -704.37 mV | -698.13 mV | -675.33 mV | -3.94 mV |

This is kickback from the input pair (10 um by 0.6 um, about 50 fF of gate each). In precharge the tail and both integration nodes sit at vdd, so neither device has a channel. When `clkc` rises the tail falls to ground. The device on `ctn` (1.24 V) inverts strongly and its drain `din` falls to ground, while the device on `ctp` (0.53 V) barely conducts and `dip` stays near vdd. In conversion 1 `ctn` fell by 37.5 mV and `ctp` by 7.8 mV. The effect grows with the differential, because at a small differential both devices take the same channel charge and the kickback is common mode. At the second comparison of the same conversion (-305 mV on the plates) it was 16 mV.

The kickback is undone when the comparator resets. Just before the second `clkc` rise the plates read -304.91 mV, which is the held -704.62 mV plus the trial-1 step of 399.7 mV (16 units of 24.98 mV). The residue at handover equals the held differential plus 700.4 mV within 0.15 mV in all eight conversions, so the residue follows what was held before the first comparison, never the reading during it. Note that the first decision at 30 mV of kickback is never in doubt, because the kickback is large only when the differential is.

## The even and odd alternation

The plates were read at the `clkc` crossing, which lies on the steep part of the kickback (about 270 mV/ns). `clkc` crosses 0.702 to 0.708 ns after even sampling edges and 0.708 to 0.718 ns after odd ones, and `track` falls about 3 ps later in odd conversions. The parity is the only state in clock_gen that alternates, and its flop hangs on `clki` and `clkb`, so its load on the clock buffer is the likely source. We did not check this further. The tight-tolerance run below shows the same 4 ps. A 10 ps shift on that slope is 2.7 mV, which is the alternation seen. Read 0.05 ns before `clkc` the differential shows no parity pattern, and the residue does not alternate either. For a sampled input the parity-dependent skew is harmless, because 4 ps at the 2 MHz full-scale slope (10 mV/ns) is 0.04 mV.

## Scatter of the held sample and the first conversion

With the deck's tolerances the held differential still scatters from -702.28 to -705.57 mV over the eight conversions of one DC level. The first conversion after reset is the least negative, and its backend code was 30 against 27 or 28 in the six others that were read (R = 2 every time). The scatter arises during the turn-off. When `trackb` rises, the bottom of each bootstrap cap is pulled to ground while XMIN still connects it to the input, so the inputs dip by 25 to 50 mV through the bench's 100 ohm source while the gates are still falling from 2.1 and 2.8 V. How much of that dip each plate keeps depends on picoseconds of edge timing.

We ran the same deck with three conversions and tighter tolerances (`.option xtrtol=1 reltol=1e-4 vntol=1e-7` instead of `xtrtol=7`). The scatter then disappeared, so it comes from the simulator's tolerances and not from the circuit.

| Tolerances | Held differential, conversions 0, 1, 2 | Residue at handover | Backend code | Bootstrap gate drive (`ctp` side) | CPU |
|---|---|---|---|---|---|
| deck (`xtrtol=7`) | -702.28, -704.72, -704.22 mV | -1.95, -4.33, -3.79 mV | 30, 28, 28 | 1551, 1563, 1565 mV | 281 s for eight |
| tight | -702.83, -702.73, -702.74 mV | -2.34, -2.36, -2.39 mV | 30, 29 (third not read) | 1573, 1571, 1571 mV | 467 s for three |

With tight tolerances the sample is 0.6 mV from the input, and the first conversion is no different from the later ones. Either change alone was enough. With only `xtrtol=1` the three held differentials were -702.80, -702.62 and -702.82 mV (151 s of CPU), and with only `reltol=1e-4` they were -702.81, -702.73 and -702.76 mV (175 s). Note that `xtrtol=7` was chosen on a run whose codes did not change (ramp-cpu-time.md). Here it moved the backend code by up to 2 LSB, so a single ramp conversion can carry that much simulator error.

## Attempt that missed

We first suspected the input dip itself and grounded the cap bottom only after a delay (XMB in series with a second device driven through a slow inverter pair). The gate discharge then pulled the cap top down through XMG before XMCP turned it off, and the bottom followed through the cap to -279 mV. The inputs still dipped by 29 to 35 mV and the held differential still scattered (-703.44, -705.43, -702.77, -702.94 mV over four conversions, 176 s of CPU), so we took the change out.

## Ramp part 4 with the 2.3 um array

The circuit is unchanged from main with the 2.3 um coarse array. The ramp runs were `signoff sim signoff/ardent_pipe.toml ramp --corner tt --at part=4 -j 1` and the same with `--corner ss`, both schematic. We also converted the eight levels of part 4 in the scratch deck with the tight tolerances above and with `xtrtol=1` alone, at tt and at ss (0 C, 1.71 V), and read the codes from the raw bits (code = 32 (R - 1) + B with the nominal trim).

| Corner, run | Local INL | Worst level | First conversion | Latency | Handover margin | Idle | Coarse step | CPU |
|---|---|---|---|---|---|---|---|---|
| tt, ramp | 1.306 LSB | -292.5 mV | +1.165 LSB | 25.238 ns | 33.502 ns | 26.444 ns | 49.973 mV | 313 s |
| tt, tight scratch | 0.935 LSB | +273.85 mV | +0.659 LSB | | | | | 925 s |
| tt, `xtrtol=1` scratch | 1.038 LSB | +273.85 mV | +0.411 LSB | | | | | 408 s |
| ss, ramp | 2.931 LSB | -703.4 mV, the first | +2.931 LSB | 32.259 ns | 28.912 ns | 17.912 ns | 50.529 mV | 293 s |
| ss, tight scratch | 2.741 LSB | +659.75 mV, the last | +2.346 LSB | | | | | 907 s |
| ss, `xtrtol=1` scratch | 2.741 LSB | +659.75 mV, the last | +2.346 LSB | | | | | 401 s |

| Corner, run | Codes |
|---|---|
| tt, ramp | 62 556 192 688 323 819 456 935 |
| tt, tight scratch | 62 556 192 688 324 818 456 934 |
| tt, `xtrtol=1` scratch | 62 555 193 688 324 818 456 934 |
| ss, ramp | 66 551 192 680 321 809 451 927 |
| ss, tight scratch | 66 551 193 680 322 809 451 927 |
| ss, `xtrtol=1` scratch | 66 551 193 680 322 809 451 927 |

At tt the first conversion is not the worst point in any of the three runs, and its code (62) is the ideal code for -703.4 mV (61.8). The residues at handover of the two scratch runs agree within 0.07 mV at tt. In the tight scratch run the held sample differs from the input by +0.57 mV at -703.4 mV and -0.62 mV at +659.75 mV, in proportion to the level (a 0.09 % smaller sample), so no conversion is special.

At ss the first code is 66 in all three runs, so it is not simulator error. The largest deviations sit at the two ends of the range (+2.35 LSB at -703.4 mV and +2.74 LSB at +659.75 mV in the tight run), and the first conversion is the worst in the ramp only because it holds the negative end. We did not analyse this further. The residue gain at ss (5.69 against 8, in `signoff/pending`) is the known error that scales with the residue and is being fixed in the residue core.

## What remains

With the ramp's own tolerances a single conversion can carry up to about 2 LSB of simulator error (1.306 against 0.935 LSB in part 4 at tt here). The cheapest cure we found is `xtrtol=1` in `scripts/converter_deck.py`, which is ngspice's own choice with an XSPICE device present. On part 4 it took about 1.5 times the CPU per simulated nanosecond of the ramp (408 s for 466 ns against 313 s for 533 ns at tt, 401 s for 472 ns against 293 s at ss), and at ss it gave the same codes as the tight run. The sample is this sensitive to the time step because the bootstrap cap drags the inputs down while the gates are still falling. Keeping the cap off the input during turn-off would need XMG turned off before the gate discharge starts, and we did not find a clean way to do that in the time.

The switch has since been changed to open in that order (bootstrap-switch-turn-off.md), and the deck runs at `xtrtol=3`.
