# CPU time of the benches

Every simulation runs on one thread, so a run's elapsed time is its CPU time as long as the machine has a core for it. The figures below come from the whole sign-off run of 2026-12-21 on commit 4e7d1dd (`signoff run signoff/ardent_pipe.toml -j 6`), during which two more single-thread simulations ran beside it, so all eight cores were busy (load average about 8). It took 47 minutes of wall time and 256 minutes of user CPU time.

| Bench | Runs in the run | Time of one run | Source of the figure |
|---|---|---|---|
| ramp, one part | 24 (8 at each corner) | 484 to 522 s at tt, 441 to 486 s at ss, 464 to 515 s at ff | ngspice's own elapsed time in each run's log |
| residue, one corner or sample | 27 (3 nominal, 24 mismatch samples) | about 90 s nominal, 135 s a mismatch sample at ss | user time of `signoff sim ... residue` runs on the same cell |
| overrange, one sample | 24 mismatch samples, 3 nominal | about 56 s | user time of `signoff sim signoff/ardent_pipe.toml overrange --corner ss,ff --samples 8` (895 s for 16 samples) |
| noise, one temperature | 2 | about 9 s | user time of `signoff sim ... noise` |
| power | 1 | 223 s for the converter, about 13 minutes for the gate-level logic transient that runs beside it | ngspice's elapsed times |

The clean-clone CI run of commit bb7dfac (`.ci/run`, 2026-12-21) took 42 minutes of wall time and 295 minutes of user CPU time on 8 cores, with two low-priority simulations of the corner crossings beside it. Its sign-off run spent 2496 s in the specification check. Its ramp parts took 527 to 566 s at tt, 469 to 497 s at ss and 526 to 548 s at ff (ngspice's elapsed time), 209 minutes in all, and the converter part of the power bench 267 s.

The ramp is two thirds of the CPU time. A part costs about 1.6 times what the first cut's did (see the note on ramp CPU time), partly from `xtrtol=1` (see the note on the simulator's truncation tolerance) and partly from the longer amplification at ss. The overrange rows at ss and ff were added after the first of these runs and add about 15 minutes of CPU.

## After the switch fix and the deck changes

The converter deck now runs at `xtrtol=3` and writes `set ng_nomodcheck` and `set skywaterpdk` into its run folder, and the logic power deck stops at 250 ns instead of 350 ns (see the notes on the simulator's truncation tolerance, on ramp CPU time and on the logic power deck). The single runs below were made on 2026-12-21 with up to six other simulations on the machine, so the Newton iteration count is given beside the elapsed time.

| Run | Before | After |
|---|---|---|
| ramp part 4, tt | 425 s, 60,593 iterations (`xtrtol=1`, first-cut switch) | 308 s, 44,398 iterations (`xtrtol=3`) |
| ramp part 4, ss | 429 s, 62,777 iterations (`xtrtol=1`, new switch) | 279 s, 43,705 iterations |
| ramp part 8, tt | 523 s, 62,849 iterations (`xtrtol=1`, new switch) | 427 s, 46,319 iterations |
| ramp part 4, ff | | 404 s, 44,912 iterations |
| power, converter part, tt | 223 s, 28,657 iterations (CI run of bb7dfac) | 215 s, 21,260 iterations |
| power, logic transient, tt | 606 s of user time (350 ns) | 474 s (250 ns), 357 s with `skywaterpdk` |

The ramp rows are scratch copies of the bench and `signoff sim signoff/ardent_pipe.toml ramp --corner tt,ss --at part=4 -j 2` (ss at `xtrtol=1`) and `--corner ff --at part=4 -j 1` (ff), the power rows `signoff sim signoff/ardent_pipe.toml power --corner tt`, all schematic. A ramp part needs about 27 % fewer iterations, and each part saves about another 12 s in reading the models. Scaled from the CI run of bb7dfac, the ramp would take about 150 instead of 209 CPU minutes, the power bench about 10 instead of 17, and the whole CI run about 230 instead of 295 CPU minutes. That is still above the 200 minutes we aimed for, before the extracted residue core adds its own cost. The residue and overrange benches (about 70 CPU minutes together) were not changed.

The clean-clone CI run of commit c9eeb59 (`.ci/run`, 2026-12-21) took 46.8 minutes of wall time and 272 minutes of user CPU time on 8 cores. Two other single-thread simulations ran beside it for its first ten minutes, and the machine was otherwise idle. It now runs two sign-off runs. The drawn residue core's own run (`signoff run signoff/residue_core.toml`) took about 13 minutes of wall time: about 1 minute for DRC, LVS and extraction, 7.6 minutes for its three residue runs on Magic's netlist, in which every capacitor unit is an instance of its own, and 1.5 minutes for its planted fault. The converter's run spent 2148 s in the specification check. Its ramp parts took 424 to 475 s at tt, 364 to 444 s at ss and 361 to 402 s at ff (ngspice's elapsed time, with the deck at `xtrtol=3` and the model-reading settings), against 469 to 566 s in the run of bb7dfac. The residue bench grew by about a third, because its windows are 10 ns longer and it makes two memory runs.

## With the model, the logic bench and the flow

The clean-clone CI run of commit d72c29c (`.ci/run`, 2026-12-21) took 71.7 minutes of wall time and 460 minutes of user CPU time on 8 cores (650 % of one core on average). Four single-thread ramp simulations of an earlier scratch run finished beside it in its first few minutes, and the machine was otherwise idle. The drawn core's own run took about 10 minutes, and the converter's spent 3365 s in the specification check and 332 s on its three planted faults.

| Bench | Runs | Time of one run | Source of the figure |
|---|---|---|---|
| ramp, one part | 24 | transistors 312 to 338 s at tt, 361 to 388 s at ss, 405 to 417 s at ff, then the model's characterisation 75 to 83, 87 to 104 and 99 to 120 s | ngspice's elapsed time in each run's log, and the characterisation's own times in the bench's output |
| model | 27 (3 nominal, 24 mismatch samples) | characterisation 117 to 158 s at tt (once), 194 to 267 s at ss and 218 to 294 s at ff (twice), 92 CPU minutes in all; the Icarus runs take a few seconds | sum of ngspice's elapsed times of each run's decks |
| flow | 1 | 10.4 minutes of wall time, 17.5 CPU minutes on two threads | the flow note's run with the same files |
| logic | 1 | about 2 s | `signoff sim signoff/ardent_pipe.toml logic --corner tt` |
| planted faults | 3 | 332 s in all: three overrange runs, three residue runs and one logic run | the sign-off log |

The model's characterisation added about 40 CPU minutes to the ramp and the model bench about 92, the flow 17.5 and the two circuit faults about 10, so the run grew from 272 to 460 CPU minutes. At that CPU time 8 cores cannot finish in under about 58 minutes.

## With the amplifier idle interlock

The clean-clone CI run of commit 71b662d (`.ci/run`, 2026-12-21) took 74.7 minutes of wall time on 8 cores. For about its first 15 minutes two single-thread scratch simulations of the residue amplifier ran beside it, and the machine was otherwise idle. The drawn core's own run took about 11 minutes (DRC 23 s, LVS 15 s, extraction 15 s, its three residue runs 549 s, its planted fault 82 s). The converter's run spent 3399 s in the specification check and 342 s on its three planted faults. The whole run's CPU time was not taken this time, so the table gives ngspice's own elapsed times where the runs print them.

| Bench | Runs | Time of one run | Source of the figure |
|---|---|---|---|
| ramp, one part | 24, 209 CPU minutes in all | transistor deck 429 to 450 s at tt, 366 to 396 s at ss, 411 to 449 s at ff; with the model's characterisation 477 to 557 s | ngspice's elapsed times in each run folder |
| model | 27, 88 CPU minutes in all | 111 to 291 s of characterisation; the Icarus runs take a few seconds | ngspice's elapsed times in each run folder |
| power, converter part | 1 | 254 s | ngspice's elapsed time |

The transistor decks of the ramp took about a third longer than in the run of d72c29c (312 to 338 s at tt), although part 4 at tt took 389 and 388 s before and after the clock_gen change when the two corners ran alone (the note on the amplifier idle after a late done). We did not find out whether the difference is the new timer's nodes or the machine. The residue and overrange decks print no elapsed time, and their share was last measured in the run of 4e7d1dd above.

## The clean-clone run of ca69f27, with the done on a current ratio

`.ci/run` on a clean clone of ca69f27 (2026-12-21, empty HOME, nothing else running on the machine) took 66.8 minutes of wall time and 439 minutes of user CPU time on 8 cores; the converter's specification check took 3157 s and its three planted faults 301 s. The figures below are ngspice's own elapsed times for the command benches and the files' times for the deck benches (from the deck's writing to its log's last write), each run on one thread.

| Bench | Runs | Time |
|---|---|---|
| ramp, one part, converter and characterisation | 24 | 447 to 497 s at tt, 448 to 476 s at ss, 517 to 540 s at ff; 195 minutes in all |
| model, one corner or sample | 27 | 75 minutes in all |
| residue, one corner or sample | 27 | 186 to 236 s each, 96 minutes in all (about 45 minutes with the fixed-current detector) |
| overrange, one corner or sample | 27 | 46 to 78 s each, 28 minutes in all |
| done_timing, ss | 1 | 88 s |
| power, converter part | 1 | 3.4 minutes |

The residue bench doubled with the new detector's sixty-odd devices. A whole sign-off run of the working tree before the commit took 78.3 minutes with up to three scratch simulations beside it. `make crossings` took 18.2 minutes of wall time and 74.5 minutes of CPU time (partly beside that run), and `make drift` 12.0 minutes on one thread.

## The clean-clone run of 160793b, with attempt 10 of the detector

`.ci/run` on a clean clone of 160793b took 95.9 minutes of wall time and 611 minutes of user CPU time on 8 cores. Two low-priority threads of `make crossings` ran beside it for its last 35 minutes. The converter's spec stage took 4655 s. Times below are ngspice's elapsed times in each run folder, or the run folder's file times where a deck prints none, all under the run's own load.

| Bench | Runs | Time |
|---|---|---|
| ramp, one part | 24, 273 minutes in all | 643 to 757 s each with the model's characterisation |
| model | 27, 126 minutes in all | |
| residue | 27, 137 minutes in all | 267 to 343 s each |
| overrange | 27, 44 minutes in all | 70 to 113 s each |
| done_timing | 1 | 153 s |
| power, converter part | 1 | 294 s |

Every converter bench is slower than in the run of ca69f27. The detector's delay chain is six times wider and its reference has copies at four times the current, and the model's block transient now gives the backend comparator 96 decisions of 1.5 ns instead of 40 of 1 ns. The run failed on one item: ss mismatch sample 4 of the model bench gave no figure, because its block transient printed two equal times (the note on the conversion cycle at ss). The block transient now prints fifteen digits, and that sample alone then took 304 s and gave 56.97 dB. The whole run was not repeated on the commit with that change.

## The clean-clone run of f27b9a7, with the threshold part and the trial polarity bench

`.ci/run` on a clean clone of f27b9a7 took 43.7 minutes of wall time on 8 cores. The machine spent 246 minutes of CPU time over the run, which includes `make demo` on a second clean clone for its first 5 minutes (4.6 minutes of wall time). The converter's spec stage took 2197 s and its three planted faults 200 s. Times below are ngspice's elapsed times in each run folder, the trial polarity bench's own CPU figures, or the run folder's file times where a deck prints none.

| Bench | Runs | Time |
|---|---|---|
| ramp, one part | 27, 89 minutes in all | transistor deck 148 to 186 s at tt, 131 to 163 s at ss, 130 to 152 s at ff; characterisation 45 to 63 s; part 9 (no characterisation) 123 to 134 s |
| model | 27, 44 minutes in all | |
| residue | 27, 42 minutes in all | 82 to 107 s each |
| trial polarity | 3, 28 minutes in all | 520 s at tt, 750 s at ss, 424 s at ff |
| overrange | 27, 14 minutes in all | 27 to 33 s each |
| power, converter part | 1 | 82 s |

The residue bench, whose cells and deck did not change, took 82 to 107 s a run against 267 to 343 s in the run of 160793b, so most of the difference from that run is the machine's load, not the circuits.

## The clean-clone run of d1d4345, with the sequence bench

`.ci/run` on a clean clone of d1d4345, whose clock_gen started the amplifier's reset at backend done (attempt 1 in the note on conversions in a row at ss under mismatch, not kept), took 39.8 minutes of wall time on 8 cores, with `make demo` on a second clean clone beside it for its first 3.6 minutes. The converter's spec stage took 2018 s and its three planted faults 179 s. The sequence bench's three ss runs took 398, 403 and 407 s of ngspice elapsed time, in parallel with the other benches. On the cells of ddccaea, three sequence runs alone on the machine took 8.3 minutes of CPU time each.

`.ci/run` on a clean clone of 279ce38, with the cells of ddccaea again, took 41.0 minutes of wall time on 8 cores, and the machine spent 254 minutes of CPU time over it, including `make demo` on a second clean clone for its first 3.9 minutes. Otherwise only short Python reads of earlier waveforms ran beside it. The converter's spec stage took 2086 s and its three planted faults 172 s. The sequence bench's three ss runs took 433, 436 and 466 s and the ramp's transistor decks 112 to 156 s (ngspice's elapsed times).

## The clean-clone run of 69e25ef, with the shorter idle timer and the stiffer vcm divider

`.ci/run` on a clean clone of 69e25ef took 57.5 minutes of wall time on 8 cores, and the machine spent 369 minutes of CPU time over it, including `make demo` on a second clean clone for its first 5.3 minutes. Nothing else ran beside it. The converter's spec stage took 2967 s and its three planted faults 245 s. Times below are ngspice's elapsed times in each run folder.

| Bench | Runs | Time |
|---|---|---|
| ramp, one part | 27, 126 minutes in all | 221 to 314 s each |
| model | 27, 61 minutes in all | 87 to 193 s each |
| sequence | 3, 33 minutes in all | 630 to 708 s each |
| trial polarity | 3, 36 minutes in all | 530 to 970 s |
| power, converter part | 1 | 160 s |

The trial polarity bench, whose cells did not change, took 36 minutes against 28 in the run of f27b9a7, and the sequence bench 630 to 708 s against 513 to 538 s for the same cells in the working tree before the commit, so most of the longer run is the machine's load rather than the circuits.

`.ci/run` on a clean clone of 0a46780, whose changes from 69e25ef are documents, plots and `signoff/pending` only, took 52.4 minutes of wall time on 8 cores and 338 minutes of CPU time on the machine, with `make demo` on a second clean clone beside it for its first 5.5 minutes and nothing else. The converter's spec stage took 2712 s and its three planted faults 194 s, and its results table equals that of 69e25ef.

`make demo` then ran in that CI clone itself, after its CI run and with the machine otherwise idle, as a new user's first command would: 4.8 minutes, local INL 1.35 LSB, the model within 1 LSB of every code.
