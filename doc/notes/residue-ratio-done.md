# Residue amplifier: done on a current ratio, first attempts

The amplifier's done today compares the loop current, seen through two replicas, with a reference of fixed current. That reference cannot follow the early loop current over supply and temperature, which is why the gain drifts about 6 % at ss after a trim at 1.80 V and 25 C (the drift note). The plan replaces it with a detector that fires when the loop current has fallen to 1/K of its own early value. This note records the first seven attempts at that detector on the schematic. None of them is in the cell, which is unchanged, and the pending list keeps the SNDR rows at ss and the drift.

## How the attempts were screened

Every figure here is from the schematic, from scratch wrappers (not kept) around the functions of `scripts/residue_plateau.py` and `scripts/residue_drift.py`: the residue amplifier with its coarse arrays as source and its backend arrays as load, a single handover, +-20 mV, the gain read 0.5 ns after each run's own done. Seven points were run, one ngspice thread each:

| Point | Process | Supply | Temperature |
|---|---|---|---|
| tt | tt | 1.80 V | 25 C |
| ss trim | ss | 1.80 V | 25 C |
| ss corner | ss | 1.71 V | 0 C |
| ss hot | ss | 1.71 V | 85 C |
| ff trim | ff | 1.80 V | 25 C |
| ff corner | ff | 1.89 V | 85 C |
| ff hot | ff | 1.71 V | 85 C |

The drifts below are ss corner and ss hot against ss trim, then ff corner and ff hot against ff trim. A screen of all seven points takes about 25 s of wall time on seven cores.

## The bias string first

The cascode string was changed as the headroom probe suggested (`XRb1` 43 um, `XRb3` 40 um, the done tap removed), so that `gcn` sits at about 0.7 vdd and the input nfets keep 0.19 to 0.26 V. With today's fixed-current detector left in place this alone makes ss worse, not better: the gain at the ss corner falls from 7.96 to 7.17 (-9.2 % from the ss trim point), because the reference's weakness at low supply no longer matches the faster loop.

## Ideal detectors on the new string

With done cut, the loop current was taken from the reservoir's voltage, as the geometric mean of the +20 and -20 mV runs, and an ideal detector was applied afterwards.

| Early value | K | tt | ss trim | ss corner | ff corner | done at ss corner | drifts (%) |
|---|---|---|---|---|---|---|---|
| peak | 8 | 7.93 | 8.10 | 7.94 | 7.12 | 10.2 ns | -2.1, -0.6, -2.4, -2.3 |
| peak | 13 | 8.35 | 8.65 | 8.47 | 7.36 | 16.8 ns | -2.1, -0.4, -2.4, -1.7 |
| sample at 0.5 ns | 8 | 8.08 | 8.28 | 7.94 | 7.25 | 10.3 ns | -4.1, -2.5, -2.4, -2.6 |
| sample at 0.6 ns | 8 | 8.16 | 8.35 | 8.16 | 7.34 | 12.3 ns | -2.3, -1.7, -2.3, -2.5 |
| sample at 0.8 ns | 8 | 8.35 | 8.49 | 8.21 | 7.46 | 12.8 ns | -3.4, -1.6, -2.4, -2.2 |

The loop current peaks 0.35 to 0.6 ns after handover (500 uA at tt, 112 uA at the ss corner, 1270 uA at the ff corner) and then falls about as 1/t, to about 10 uA at 20 ns at every corner. A sample near 0.6 ns sits on the broad ss peak, so its timing error costs little there, and it holds every drift within 2.5 %.

A threshold on the voltage of the main devices' own nodes does not work. Done when the mean of `spa` and `spb`, or of the cascode sources less `gcp`, has fallen by m thermal voltages from its running maximum gave ff drifts of -7 to -11 % for every m from 2 to 10, because those devices are in strong inversion at the peak. The log conversion has to be made in a device of its own.

## Transistor attempts

All attempts use cascoded pfet replicas of the input pfets (gate `gcp`) into lvt nfet diodes, one per side, and a node `vm` that averages the two diode voltages through two equal MIM capacitors, so that it follows the log of the geometric mean of the two currents and not the input. A switch copies `vm` onto a held node `vh` until a delay of about 0.6 ns after `amp`, and done comes when `vm` falls back below `vh`.

| Attempt | What changed | Result |
|---|---|---|
| 1 | 1/23 replicas, diodes reset to vss, pfet pair with a 1 to 6 width ratio for K | No trip within 20 ns. Starting from 0 V the diode nodes took about 1 ns at tt to reach their level, the lvt sample switch leaked, and the pair's source swing pushed `vh` up by 60 mV. |
| 2 | K made in the diodes instead: eight fingers, seven cut at the sample, so `vm` steps up by the log of K and the comparison needs no offset; diodes kept warm between handovers by a pfet on `amp`; `vh` given the same capacitance as `vm`; cross-coupled comparator loads | At equal inputs the comparator's state was random, so it tripped at enable, and with a built-in offset its hysteresis of about 80 mV delayed done to 17 ns at ff. |
| 3 | pfet pair with a mirror load and a tail on `gbp`, K = 3 to 5 | The first design that trips on the threshold at all seven points. K = 3 gave +0.4, -4.2, -7.3 and -4.0 %. The comparator's own delay was 0.8 to 6.5 ns and moved with supply and temperature more than the crossing did, and the seven extra fingers were one wide device, so the kit's width bins broke the ratio. |
| 4 | Identical fingers; `vm` and `vh` reset to `gbp` so that lvt switches conduct at ss; diode loads on the pair, so the output swing no longer reaches `vh` through the drain overlap; tail mirrored from the live diode, eight times its current; output held high until the sample | `vm` now crossed `vh` within 0.1 ns of the ideal at tt, ff and ss hot. K = 6 gave -0.6, -1.8, -6.8 and -2.7 %, K = 8 gave -0.5, -1.6, -7.3 and -2.3 %. The 1/11 replicas pulled the output common mode down to 0.82 V, which cost the ff corner 9 % of gain through the nfet cascode's headroom. |
| 5 | nfet replicas of the same share on each side, so that both halves lose the same charge | Output common mode back at 0.89 V. K = 8 gave -0.1, -2.0, -3.5 and -2.9 %, with gains of 8.12 (tt), 8.59 (ss trim), 8.58 (ss corner) and 6.94 (ff corner), and done at the ss corner at 28 ns. |
| 6 | A second design, made in parallel: the 1/23 replicas of today's cell into 2 x 0.5 um diodes, averaged onto `vm` by two 18 fF capacitors, the diodes kept biased by a gated trickle of 0.3 to 0.6 uA between handovers. A copy of the mean current is tracked by a diode-connected pfet of five units until a delay after handover and then held on its gate. One unit of that pfet feeds a fifth of the held current into a diode matched to the copy, which gives the reference, and a two-stage comparator sets `trd` when `vm` falls below it | Threshold trips at every point, with drifts of +0.27, -0.60, -2.61 and -1.62 % and gains of 8.13 (tt), 8.52, 8.54, 8.47 (ss) and 7.31, 7.12, 7.19 (ff). Done at the ss corner at 18.4 ns. INL 0.11 % at the ss corner and 0.36 % at the ff corner. About 16 uA flows all the time. |

Attempt 6 was also checked for robustness at the ss corner. With 60 fF added, done moved by 0.02 to 0.18 ns on three nodes (`vm`, the comparator tail, the trickle node), by 2 to 11 ns on nine others, and never came within 40 ns with 60 fF on the copy node, the held gate or the first comparator output. Over three handovers 5 ns apart done came at 18.35, 18.75 and 19.11 ns at the ss corner (0.06 ns at tt and 0.02 ns at ff), because the diodes do not recover within 5 ns at sub-microampere currents. The ss result also moves with the hold instant: a delay stage of 0.4 or 0.65 um instead of 0.5 um gave ss corner drifts of +1.30 and -3.34 %. Of its 13 earlier versions, a one-way peak hold failed twice (the held pfet's overlap raised the held gate by 35 mV, and a one-way device's leakage let the held current fall from 2.4 to 1.1 uA over 15 ns), and a faster comparator made the drifts worse (+2.27, -1.24, -3.85, -2.26 %).

Attempts 5 and 6 then went through the residue bench with the fixed-seed mismatch samples at ss (`signoff sim signoff/ardent_pipe.toml residue --corner ss --samples 8 -j 6` in a scratch worktree, 8.8 and 10.2 minutes of wall time, 35 and 38 minutes of CPU time).

| Attempt | Nominal gain, INL | Samples with done | Gains | Done |
|---|---|---|---|---|
| 5 | 8.56, 0.11 % | 5 of 8 | 6.97 to 8.66 | 7.2 to 30.1 ns |
| 6 | 8.50, 0.11 % | 6 of 8 | 8.42 to 8.81 | 17.3 to 27.1 ns |

In the other samples done never came within the bench's 34 ns, and the timeout did not fire within it either.

## What the attempts show

- The replica current is small. A 1/23 slice carries 2.4 uA at the ss peak and 0.2 to 0.4 uA at done, so every node it drives moves slowly. A 1/11 slice on both halves is fast enough, but together with its nfet partner it costs about 9 % of gain, which takes the ff corner below 7.04.
- The detector's offset is far above the 1.5 mV sigma that the plan allows. In attempt 5 the K ratio rests on one 1 x 0.15 um lvt finger against seven others and the comparison on a 2 x 0.5 um pair, and in attempt 6 on a one-unit pfet against five and a comparator of similar size. Devices large enough for that budget add tens of femtofarads to nodes driven by a fraction of a microampere, which brings the lag back.
- A comparator whose delay does not scale with the done time turns into drift. Biasing it from the live diode was the best of what was tried, and its delay was still 1 to 6 ns.
- The cascode makes the replicas follow the loop much better than today's. Measured through a zero-volt source in a copy of attempt 3, the loop-to-replica current ratio ran from 22 at the sample to 15 at done, alike at tt and at the ss corner.
- The sample instant from four inverters moved from 0.53 ns at the ff corner to 0.79 ns at ss hot, which the ideal table tolerates.

## What the next attempt needs

Large devices cannot sit on nodes that a sub-microampere replica drives, so the offset has to be removed by the structure rather than by area. We think three rules follow from the runs above.

- The held value and the live value pass through the same devices. The diodes, the averaging capacitors and the first comparator device then carry their own mismatch into both values, and it cancels. Attempts 5 and 6 broke this rule twice: the K ratio came from different fingers or pfet units, and the comparison from two different devices.
- K comes from a ratio of MIM capacitors and a step of n UT ln N taken from a static reference of large devices, injected at the sample instant. MIM units match far better than small transistors, and a static reference may be slow.
- The comparator's offset is stored at the sample instant (an auto-zeroed, capacitively coupled stage), and its bias follows the replica current, so that its delay stays a fixed share of the done time, as it did when the tail was mirrored from the live diode in attempt 4.

The shortest done is about 3 ns at ff, so the comparator must decide within a few hundred picoseconds there.

A first try at these rules (attempt 7, screened only, two simulation threads beside a CI run) kept today's 1/23 replicas, one 1 x 0.5 um diode on each side, kept warm between handovers, and the averaging capacitors. `vm` drives a chain of two capacitively coupled inverters, skewed so that their threshold sits near 0.6 V, where an nfet can short each one's input to its output until the sample instant. A static pair of lvt diodes, one unit and eight units of 4 x 1 um on the same bias current, gives a step of about 80 mV at ss and 25 C, which a 19 fF MIM capacitor moves onto the first inverter's input after both inverters have been released. Four things went wrong in turn. lvt auto-zero switches leaked enough to move the held inputs by tens of millivolts over 15 ns, which regular nfets stopped. The step's charge pulled the reference diode's node down and it took 15 ns to recover, which 200 fF on each reference node stopped. With a reference current of about 10 uA the reference diodes left weak inversion and the step grew to 130 mV, so they went back to about 1.5 uA on 4 um devices. And the skewed inverters were too slow: the first input crossed its threshold about 5 ns before the trip at ss and 25 C. In one screen the enable came before the comparator had settled after the step, so done fired at 1.8 ns at the ss corner, and the ff corner drifted -6.1 %. A third inverter with a low threshold then held the waiting state, and at the ss corner done came from the threshold, but at 19.5 ns, although the first input had crossed its threshold at about 8 ns. The first input moves by only about 2 mV/ns there, after the capacitive divider, and two starved inverters of gain 10 to 20 took 11 ns to turn that into a logic edge. No mismatch run was made. The structure still looks right to us, but the comparator needs about a thousand of gain within a few hundred picoseconds, and that costs current in three or four stages. The same screens, the mismatch run at ss, the model bench at ss and the drift table with the combined ends are the checks for it.

## Today's drift table

`make drift` now also runs the combined ends. On today's cell (schematic, with the amplifier idle interlock in clock_gen, which the amplifier bench does not contain), it took 1.8 minutes of wall time and 7.2 minutes of CPU time with `--jobs 6`:

| process | 1.80 V 25 C | 1.71 V 25 C | 1.89 V 25 C | 1.80 V 0 C | 1.80 V 85 C | 1.71 V 0 C | 1.71 V 85 C | 1.89 V 0 C | 1.89 V 85 C | drift |
|---|---|---|---|---|---|---|---|---|---|---|
| tt | 8.405 | 8.105 | 8.499 | 8.448 | 8.159 | 8.172 | 7.736 | 8.547 | 8.271 | 7.96 % |
| ss | 8.474 | 8.067 | 8.639 | 8.400 | 8.401 | 7.960 | 7.909 | 8.605 | 8.552 | 6.67 % |
| ff | 7.648 | 7.433 | 7.708 | 7.712 | 7.371 | 7.527 | 7.054 | 7.770 | 7.444 | 7.77 % |

The combined low-supply hot end is the worst at every process.
