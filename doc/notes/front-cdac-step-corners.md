# Coarse step at the capacitor corners

The coarse step is the top-plate move of one 50 mV unit (two cells on each side), set by the ratio of the array to everything on the top plate:

    step = 1.8 V x 2 Cu / (64 Cu + Catt + P)

Cu is one MIM cell, Catt the attenuation cap and P the load that is not MIM: the residue amplifier's input gates, the coarse comparator's input pair, the sampling switch junction and the top-plate wiring. For a 50 mV step the top plate must be exactly 9/8 of the array, so Catt + P = 8 Cu.

## What went wrong

With 1.89 um cells the array was 533 fF per side and P came out at 43 fF (7.3 % of the top plate). The cells follow the capacitor corner (+22 % at ss with cap high, -19 % at ff with cap low) and P does not, so the ratio moved with the corner. The whole converter measured 50.5, 51.2 and 49.7 mV at tt, ss and ff, and ss was outside the 2 % window.

A scratch deck of both coarse sides with the real top-plate load (bootstrap switches, coarse comparator, residue core with its backend arrays) stepped trial 1 after sampling 0.9 V. It gave 50.63, 51.33 and 49.71 mV, and the formula with P = 43 fF gives 50.61, 51.32 and 49.72 mV, so P explains the whole spread. The same P (42.7 to 43.0 fF) comes out of the three corners when it is solved from the measured step. The deck was a scratch deck and is not in the repository.

## Fix

The array now uses 2.3 um cells (12.0 fF, 768 fF per side at tt), and P is 5.1 % of the 864 fF top plate. A larger array alone would not help if Catt stayed the same, because the step is set by Catt + P. We resized Catt to 96 fF - P = 51 fF (4.9 um square) for today's amplifier input of 22 fF.

The drivers grew with the cells (1.45 um PMOS and 0.72 um NMOS per cell). Trials 1 and 2 on the A half got two buffer inverters, so the sequencer's trial latch does not see the 35 um driver gate directly. Without them the control edge from the latch's output inverter was about 0.1 ns slower than before.

| Amplifier input | Catt | Run | tt | ss | ff |
|---|---|---|---|---|---|
| 22 fF (today) | 4.9 um | formula, P = 44 fF | 50.06 | 50.61 | 49.39 mV |
| 22 fF (today) | 4.9 um | scratch deck, trial 1 / 8 | 50.08 | 50.61 | 49.39 mV |
| 22 fF (today) | 4.9 um | overrange bench, `--samples 0` | 50.08 | 50.61 | 49.41 mV |
| 40 fF | 4.03 um | formula, P = 60 fF | 50.06 | 50.72 | 49.26 mV |
| 40 fF | 4.03 um | scratch deck, 16 fF added per side | 50.08 | 50.73 | 49.26 mV |
| 40 fF | 4.9 um, not retuned | scratch deck | 49.17 | 49.84 | 48.32 mV |

In the whole converter, part 1 of the ramp (`signoff sim signoff/ardent_pipe.toml ramp --corner tt,ss,ff --at part=1 -j 2`, schematic) gives a coarse step of 49.98, 50.53 and 49.33 mV at tt, ss and ff, against 50.5, 51.2 and 49.7 mV from the whole ramp with the old array. One part holds only eight conversions, so these are rougher than the bench's figures. The same runs gave a local INL of 0.98, 2.63 and 1.83 LSB. Part 1 at ss was 3.30 LSB with the old array in the last whole sign-off run.

Trial 5 alone gives a step about 0.3 % smaller at ff (49.23 mV) than trial 1 / 8, because the amplifier's gate capacitance depends on the top-plate voltage. The ramp's coarse step averages over the whole range and should land between the two.

The overrange bench prints `coarse_step_mv` from trial 1 with the same loads, so the step is checked at every corner without the whole converter. The third row comes from `signoff sim` with that bench added to the configuration, `--corner tt,ss,ff --samples 0 -j 2`. Over eight mismatch samples the step moves by only 0.015 mV sigma at each corner.

## Retuning Catt

When the amplifier's input changes by x fF, change Catt by -x fF. One fF is 0.05 um on the side of the square (dC/dw = 4 (w + 0.15) fF/um at 2 fF/um2). For a 40 fF input, Catt is 35 fF (4.03 um square) and P is 6.9 % of the top plate at tt and 8.3 % at ff, which still holds the step within 1.5 %. P passes 7.5 % of the top plate at tt for an input of about 45 fF, and by the formula the ff step leaves the 2 % window at about 55 fF, so a wider amplifier than that needs larger cells again.

## Settling

Trial 1 settles to the redundancy (25 mV differential) within these times, measured in the scratch deck with the control driven by an inverter of the trial latch's output size.

| Array | From | tt | ss | ff |
|---|---|---|---|---|
| 1.89 um cells, old drivers | control at vdd/2 | 0.23 | 0.33 | 0.18 ns |
| 2.3 um cells, scaled drivers, buffers | control at vdd/2 | 0.23 | 0.31 | 0.18 ns |
| 1.89 um cells, old drivers | latch decision | 0.39 | 0.52 | 0.32 ns |
| 2.3 um cells, scaled drivers, no buffers | latch decision | 0.46 | 0.62 | 0.38 ns |
| 2.3 um cells, scaled drivers, buffers | latch decision | 0.33 | 0.44 | 0.27 ns |

## Side effects

The sampling switch (at most 150 ohm) and the 100 ohm source see 864 fF instead of 592 fF, a time constant of about 0.22 ns against at least 15 ns of tracking. kT/C on each side falls from 83 to 69 uV rms at 25 C. The reference charge for each conversion grows by the same 46 %, so we expect the arrays' share of power to rise from about 0.1 to about 0.15 mW. The power bench has not been rerun.

The residue gain rises slightly with the larger source. The residue bench (`signoff sim signoff/ardent_pipe.toml residue --corner tt,ss,ff --samples 0 -j 2`, schematic) gives 8.106, 5.706 and 7.429, against 5.691 at ss with the old array in the same bench.
