# Residue amplifier: done on a current ratio

Until attempt 9 the amplifier's done compared the loop current, seen through two replicas, with a reference of fixed current. That reference cannot follow the early loop current over supply and temperature, which is why the gain drifted about 6 % at ss after a trim at 1.80 V and 25 C (the drift note). The plan replaces it with a detector that fires when the loop current has fallen to 1/K of its own early value. Attempts 1 to 8 were screened in scratch copies and never entered the cell. Attempt 9 was the first detector in the cell, and its section has the proof runs of the plan. Attempt 10 (C13 in the section on the two missed rows) replaced it, because attempt 9 lost its reference step over repeated handovers, which raised the gain drift of steady conversion at ss.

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

The cascode string was changed as the headroom probe suggested (`XRb1` 43 um, `XRb3` 40 um, the done tap removed), so that `gcn` sits at about 0.7 vdd and the input nfets keep 0.19 to 0.26 V. With the fixed-current detector left in place this alone makes ss worse, not better: the gain at the ss corner falls from 7.96 to 7.17 (-9.2 % from the ss trim point), because the reference's weakness at low supply no longer matches the faster loop.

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
| 6 | A second design, made in parallel: the 1/23 replicas of the fixed-current cell into 2 x 0.5 um diodes, averaged onto `vm` by two 18 fF capacitors, the diodes kept biased by a gated trickle of 0.3 to 0.6 uA between handovers. A copy of the mean current is tracked by a diode-connected pfet of five units until a delay after handover and then held on its gate. One unit of that pfet feeds a fifth of the held current into a diode matched to the copy, which gives the reference, and a two-stage comparator sets `trd` when `vm` falls below it | Threshold trips at every point, with drifts of +0.27, -0.60, -2.61 and -1.62 % and gains of 8.13 (tt), 8.52, 8.54, 8.47 (ss) and 7.31, 7.12, 7.19 (ff). Done at the ss corner at 18.4 ns. INL 0.11 % at the ss corner and 0.36 % at the ff corner. About 16 uA flows all the time. |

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
- The cascode makes the replicas follow the loop much better than the fixed-current cell's. Measured through a zero-volt source in a copy of attempt 3, the loop-to-replica current ratio ran from 22 at the sample to 15 at done, alike at tt and at the ss corner.
- The sample instant from four inverters moved from 0.53 ns at the ff corner to 0.79 ns at ss hot, which the ideal table tolerates.

## What the next attempt needs

Large devices cannot sit on nodes that a sub-microampere replica drives, so the offset has to be removed by the structure rather than by area. We think three rules follow from the runs above.

- The held value and the live value pass through the same devices. The diodes, the averaging capacitors and the first comparator device then carry their own mismatch into both values, and it cancels. Attempts 5 and 6 broke this rule twice: the K ratio came from different fingers or pfet units, and the comparison from two different devices.
- K comes from a ratio of MIM capacitors and a step of n UT ln N taken from a static reference of large devices, injected at the sample instant. MIM units match far better than small transistors, and a static reference may be slow.
- The comparator's offset is stored at the sample instant (an auto-zeroed, capacitively coupled stage), and its bias follows the replica current, so that its delay stays a fixed share of the done time, as it did when the tail was mirrored from the live diode in attempt 4.

The shortest done is about 3 ns at ff, so the comparator must decide within a few hundred picoseconds there.

A first try at these rules (attempt 7, screened only, two simulation threads beside a CI run) kept the 1/23 replicas, one 1 x 0.5 um diode on each side, kept warm between handovers, and the averaging capacitors. `vm` drives a chain of two capacitively coupled inverters, skewed so that their threshold sits near 0.6 V, where an nfet can short each one's input to its output until the sample instant. A static pair of lvt diodes, one unit and eight units of 4 x 1 um on the same bias current, gives a step of about 80 mV at ss and 25 C, which a 19 fF MIM capacitor moves onto the first inverter's input after both inverters have been released. Four things went wrong in turn. lvt auto-zero switches leaked enough to move the held inputs by tens of millivolts over 15 ns, which regular nfets stopped. The step's charge pulled the reference diode's node down and it took 15 ns to recover, which 200 fF on each reference node stopped. With a reference current of about 10 uA the reference diodes left weak inversion and the step grew to 130 mV, so they went back to about 1.5 uA on 4 um devices. And the skewed inverters were too slow: the first input crossed its threshold about 5 ns before the trip at ss and 25 C. In one screen the enable came before the comparator had settled after the step, so done fired at 1.8 ns at the ss corner, and the ff corner drifted -6.1 %. A third inverter with a low threshold then held the waiting state, and at the ss corner done came from the threshold, but at 19.5 ns, although the first input had crossed its threshold at about 8 ns. The first input moves by only about 2 mV/ns there, after the capacitive divider, and two starved inverters of gain 10 to 20 took 11 ns to turn that into a logic edge. No mismatch run was made. The structure still looks right to us, but the comparator needs about a thousand of gain within a few hundred picoseconds, and that costs current in three or four stages. The same screens, the mismatch run at ss, the model bench at ss and the drift table with the combined ends are the checks for it.

## Attempt 8, the first that holds under mismatch at ss

Attempt 8 follows the three rules, again screened in scratch copies and not in the cell. The changes from attempt 7 are wide lvt diodes (5 x 0.5 um), which stay in weak inversion at the ff peak, so that their log slope matches the step reference's; three auto-zeroed stages of lvt-nfet inverters with 1 um pfets, whose threshold sits near 0.71 V at ss; the step of the reference moved onto the first stage's input through a 2.8 um MIM cell only after all three stages have been released; and a fourth inverter with a low threshold, so that the waiting state is clear before the trip is enabled about 1 ns after the sample. The delay chain is fifteen inverters from `ampd`. The netlist is at the end of this note.

| Point | Gain | Done | Loop-to-replica current ratio from the last release to done |
|---|---|---|---|
| tt | 8.33 | 6.3 ns | 4.3 |
| ss trim | 8.76 | 10.8 ns | 5.0 |
| ss corner | 8.60 | 19.6 ns | 5.9 |
| ss hot | 8.71 | 12.1 ns | 5.3 |
| ff trim | 7.50 | 4.3 ns | 4.1 |
| ff corner | 7.22 | 3.6 ns | 4.1 |
| ff hot | 7.36 | 4.9 ns | 4.5 |

The drifts are -1.7, -0.5, -3.8 and -1.9 %. The current ratio in the last column comes from a zero-volt source in the replica of the otherwise equal run with a 2.6 um step capacitor, and it is now nearly the same at every point, so the comparison itself holds. The effective sample is the last stage's release, because each later release absorbs what the earlier stages saw until then. The ff corner still drifts 3.8 % with the same ratio as at ff trim, which the replica sampled at 0.8 ns gives there, against 2.4 % for the ideal held peak of the loop current.

The residue bench with the fixed-seed samples (scratch worktree, `signoff sim signoff/ardent_pipe.toml residue --corner ss --samples 8 -j 8`, 7.5 minutes of wall time and 37 minutes of CPU time, and the same at ff with `-j 6`, 7.9 and 35 minutes) gave:

| Corner | Nominal gain, INL, done | Gains over 8 samples | INL over 8 samples | Done over 8 samples |
|---|---|---|---|---|
| ss | 8.58, 0.10 %, 19.6 ns | 8.05 to 8.81 | 0.11 to 0.29 % | 12.1 to 25.3 ns |
| ff | 7.08, **0.42 %**, 3.5 ns | **6.98** to 7.14 | **0.49 to 0.70 %** | 2.8 to 4.1 ns |

Every sample gave a done from the threshold, so the structure removes most of the offset that sank attempts 5 and 6. The model bench at ss on the same cell (`signoff sim signoff/ardent_pipe.toml model --corner ss --samples 0`, 3.6 minutes) gave **57.08 dB** against 54.15 dB for the fixed-current cell, with a trim word of 714, so the ratio does what the plan expects of it at ss. It is not in the cell because ff fails: done comes at 3.5 ns, on the steep part of the ff gain curve, where the gain is low and the residue's settling still depends on the input. The next step is a later done at ff without a later done at ss, for example a sample taken at the loop's own peak instead of after a delay chain that is short at ff, and a smaller spread of done over the samples at ss (12.1 to 25.3 ns), which the latency at ss must absorb.

## Attempt 9, the first detector in the cell

Attempt 8 missed ff (done at 3.5 ns, INL 0.42 %, gain 6.98 in one sample). Three bias strings were screened with its detector, and the residue bench run at ff (scratch worktrees, `signoff sim signoff/ardent_pipe.toml residue --corner ff --samples 0 -j 1`, about 4 minutes of CPU time each):

| String (`XRb1`, `XRb2`, `XRb3`, um) | `gbn` | Drifts (%) | ff gain, INL |
|---|---|---|---|
| 70, 60, 50 (the old string without its tap) | 0.61 vdd | -3.17, -7.50, -1.79, -8.74 | 7.18, 0.10 % |
| 56, 56, 44 | 0.64 vdd | -1.97, -2.87, -2.21, -4.60 | 7.24, 0.17 % |
| 50, 58, 42 | 0.67 vdd | -1.74, -1.35, -2.55, -2.94 | 7.22, 0.29 % |
| 43, 60, 40 (attempt 8) | 0.70 vdd | -1.7, -0.5, -3.8, -1.9 | 7.08, 0.42 % |

A higher `gcn` gives the input nfets their headroom when hot at low supply, and takes it from the output at ff, where the low-going output pushes the nfet cascode towards triode over a wide residue. `gbn` at 2/3 of the supply is the only string of the four that holds every screened drift within 3 % and the ff INL within 0.4 %.

With that string, the averaging node `vm` was removed: the two diodes couple onto the first stage's input `x1` directly, through two units each of a 1.5 um MIM cell, and the step through four units of the same cell, so that K no longer rests on a divider with a node of its own (60 fF on `vm` had stopped done altogether) and does not move with the capacitor corner. To keep K, the step's diode ratio went from 8 to 16. The screen gave gains of 8.40 (tt), 8.88, 8.67, 8.76 (ss) and 7.51, 7.31, 7.29 (ff), with done at the ss corner at 22.7 ns and drifts of -2.35, -1.42, -2.63 and -2.91 %. A ratio of 12 gave done at 17.9 ns at the ss corner but drifts of -2.57, -1.45, -2.85 and -3.20 %, and two stages of the delay chain made shorter (0.3 um instead of 0.5 um) gave a later done and -3.50 % at the ss corner. That is the cell's detector, with the bias string above.

### The proof runs

| Run | Condition | Must show | Result |
|---|---|---|---|
| 1 | ss, 1.71 V, 0 C | done within the budgets, gain at least 7.9, INL at most 0.4 %, no timeout | Residue bench at the ss corner: gain 8.65, INL 0.09 %, done 22.8 ns, no timeout. In the ramp at ss (nominal; the ramp has no mismatch samples): latency 48.4 ns against 60, handover margin 12.3 ns against 10, from a whole sign-off run of the working tree before its commit. The handover margin in each mismatch sample was not measured; the model's sample 2 at ss runs out of its 50 ns cycle (the note on the conversion cycle at ss) |
| 2 | ss, 1.80 V, 25 C | gain within 3 % of run 1 | 8.88 against 8.67 at the ss corner, -2.35 %, on the single-handover screen. The repeated-handover screen was not made for the gain, and run 5 shows that a single handover and a steady sequence differ at ss |
| 3 | ff, 1.89 V, 85 C against 1.80 V, 25 C | within 3 %, at least 7.3 | 7.31 against 7.51, -2.63 % |
| 4 | ff and ss at 1.71 V, 85 C | within 3 % of the trim points, at least 7.04 | ff 7.29 (-2.91 %), ss 8.76 (-1.42 %) |
| 5 | repeated handovers at the ss corner | done spread under 0.3 ns | **Missed: 3.99 ns.** Five handovers 50 ns apart with 8 ns of idle (`benches/done_timing.sp`): 22.72, 19.78, 19.02, 18.80 and 18.73 ns |
| 6 | 60 fF on each detector node in turn, ss corner | done moves less than 0.5 ns | **Missed on 17 of 20 nodes** (single handovers, one thread each). The largest moves: `q8` -18.2 ns (done at 4.5 ns), `q6` +12.4 ns, `rda` -11.0 ns, `kst` -6.2 ns, `db` +4.1 ns, `da` +3.4 ns, `q5` +3.1 ns, `y2` +2.8 ns; under 0.5 ns only `g8` (0.02 ns), `q7` (0.18 ns) and `q15` (0.00 ns), with `g1` at 0.50 ns |

The residue bench with the fixed-seed samples (scratch worktree, `signoff sim signoff/ardent_pipe.toml residue --corner ss,ff --samples 8 -j 5`, 18.9 minutes of wall time and 75 minutes of CPU time on a loaded machine) gave:

| Corner | Nominal gain, INL, done | Gains over 8 samples | INL over 8 samples | Done over 8 samples |
|---|---|---|---|---|
| ss | 8.65, 0.09 %, 22.8 ns | 8.48 to 8.78 | 0.10 to 0.20 % | 18.5 to 28.3 ns |
| ff | 7.23, 0.30 %, 3.6 ns | 7.19 to 7.27 | 0.31 to 0.52 % | 3.3 to 4.0 ns |

The INL row holds at ss and ff without samples, as the specification sets it.

### Why the repeated handovers miss

Probes of the five-handover run (scratch copy of the bench deck, not kept) show the step of the reference shrinking from 96.8 mV before the first handover to 88.2 mV before the fifth, while the bias nodes `gbp` and `gbn` moved by 9 mV and 5 mV. Forcing `gbp` from a source left the pattern as it was (23.43, 20.49, 19.75, 19.56, 19.51 ns), and a 20 ns idle instead of 8 ns hardly changed it. The step capacitor is switched from `g8` to `g1` and back once per handover, which moves about 2 fC from `g1` to `g8` each time, an average of about 40 nA at one handover every 50 ns. The two reference diodes carry only 0.29 uA at the ss corner (their pfets sit on `gbp` with W/L = 0.42/4), so that current shifts their ratio, and with it K, until a steady state is reached after three or four handovers. A scratch variant with 1 x 1 um pfets (2.0 uA at the ss corner, 8.3 uA at ff, 1.89 V, 85 C) and twice the diode units, with the ratio cut to 11 to keep done, gave 21.37, 20.24, 20.33, 20.37 and 20.38 ns (spread 1.13 ns), and its screened drifts were -2.99, -1.57, -2.26 and -3.11 %. It was not taken, because its steady done at ss is 1.6 ns later than the cell's, which the 50 ns cycle at ss cannot spare (the note on the conversion cycle at ss), and because one ff drift passed 3 %. The remaining 1.1 ns comes from about 1.5 mV that `g1` still loses over the first handovers; near done at ss the first stage's input moves by only about 0.8 mV/ns, so 0.3 ns needs the step held within about 0.3 mV.

The first handover after a long idle is therefore about 4 ns later at the ss corner than the following ones, and its gain correspondingly higher; the model's characterisation, whose five handovers start from a long idle, averages over both.

### Why 60 fF moves done so far

Every node whose load moves done by more than 0.5 ns is one of three kinds. The delay chain (`q3` to `q8`) sets the instants at which the stages are released and the step is applied; 60 fF on a minimum inverter's output delays everything after it by nanoseconds at ss, and on `q6` or `q8` it lets the step come after the trip is enabled. The diodes and the replica drains (`da`, `db`, `rda`, `rdb`) are driven by 0.2 to 0.4 uA near done, so an extra 60 fF makes the diode voltage lag the falling current by about C n UT / (I t), a change of K by a fifth. The comparator's stages (`y1` to `y3`) are slowed by the load while the first input moves by less than a millivolt per nanosecond. Meeting 0.5 ns by sizing would take a chain that drives 60 fF within about 0.5 ns at ss, a replica current an order of magnitude larger, or comparator stages an order of magnitude faster; none of these was tried. The drawn core will give each node its real load, and the row stays listed until a structure meets it.

### The drift table of attempt 9

`make drift` on the cell (schematic, single handover, `python3 scripts/residue_drift.py --jobs 1 --stop 45e-9` beside other runs, 12.0 minutes of wall time and 11.5 minutes of CPU time):

| process | 1.80 V 25 C | 1.71 V 25 C | 1.89 V 25 C | 1.80 V 0 C | 1.80 V 85 C | 1.71 V 0 C | 1.71 V 85 C | 1.89 V 0 C | 1.89 V 85 C | drift |
|---|---|---|---|---|---|---|---|---|---|---|
| tt | 8.399 | 8.332 | 8.403 | 8.424 | 8.268 | 8.340 | 8.203 | 8.450 | 8.240 | 2.33 % |
| ss | 8.883 | 8.779 | 8.906 | 8.858 | 8.816 | 8.674 | 8.757 | 8.924 | 8.789 | 2.35 % |
| ff | 7.510 | 7.444 | 7.513 | 7.545 | 7.354 | 7.466 | 7.292 | 7.565 | 7.313 | 2.91 % |

Every process now holds the 3 % of the plan over the whole range with the combined ends, against 7.96, 6.67 and 7.77 % for the fixed-current cell. These are single handovers from a long idle; run 5 shows that at ss the steady sequence comes about 4 ns earlier, which this table does not see.

## Attempts on the two missed rows

Attempt 9 misses `residue_done_spread` (3.99 ns over five handovers at ss) and `residue_done_load` (60 fF on `q8` moves done by 18.2 ns). The attempts below were screened in scratch copies of attempt 9. C13 became attempt 10, the cell's detector now, and the others never entered the cell. Every figure is from the schematic. Four screens were used, each one ngspice thread per run:

| Screen | What it runs | Wall time |
|---|---|---|
| Five handovers | A scratch copy of `benches/done_timing.sp` with the kit and cell includes added, at ss, 1.71 V, 0 C. On the cell it gave 22.68, 19.75, 18.99, 18.78 and 18.71 ns (spread 3.97 ns against the bench's 3.99 ns) and -18.26 ns for 60 fF on `q8` | 65 to 95 s, plus about 15 s for the loaded run |
| Single handover, seven points | The drift screen of attempt 9 (+-20 mV, gain read 0.5 ns after each run's own done) | 80 to 125 s with three or two runs at a time |
| 60 fF per node | A single handover at the ss corner with 60 fF from one node to `vss`, one run per node | about 20 to 35 s per node |
| Static current | Operating point with `amp` low and the inputs at 0.9 V, supply current of the core | under a second |

The static current of attempt 9 is 50.7 uA at the ss corner and 287 uA at ff, 1.89 V, 85 C. Most of it flows in the three comparator stages, which sit at their threshold.

### Why the reference loses its step

Probes of the five-handover run on attempt 9 (scratch copy of the deck) show where the charge goes. The step `g1 - g8` before each handover is 96.8, 90.8, 89.0, 88.4 and 88.2 mV. During every handover `g1` first drops by about 5.7 mV when `kst` is moved onto it, and then it recovers only slowly, because the diode carries 0.29 uA. Whatever node `kst` leaves, `XCk` is a switched capacitor between `g1` and `g8`, so it takes charge from the higher node and gives it to the lower one in every cycle, whatever the order of the switches. A dummy capacitor toggled the other way round behaves exactly the same and more than doubles the loss (attempt S3, where the step before the fifth handover is 76.4 mV).

The charge that `g1` has to supply has two parts. The first is `XCk` times the step, which has to be delivered when `kst` moves. The second is `XCk` times the fall of `x1` between the step and the return, because `kst` stays on `g1` while `x1` falls back to its zero. Low-impedance copies of `g1` and `g8` can take the first part, but the second part always comes from `g1`, so the reference itself needs more current as well.

### Attempts on the spread

| Attempt | Change | Spread | Done, handovers 1 to 5 (ns) | Static current added, ss and ff |
|---|---|---|---|---|
| Attempt 9 | | 3.97 ns | 22.68, 19.75, 18.99, 18.78, 18.71 | |
| S1 (recorded earlier) | `XMg1s`, `XMg8s` 1 x 1 um, twice the diode units, ratio 11 | 1.13 ns | 21.37, 20.24, 20.33, 20.37, 20.38 | about 3.4 and 14.6 uA |
| S2 | `XMkl` split into two series nfets on `q7` and `q9`, so `kst` leaves `g1` before it returns to `g8` | 4.29 ns | 22.54, 19.39, 18.57, 18.33, 18.25 | none |
| S3 | S2 with a dummy of four units on node `kd`, switched from `g1` to `g8` at the step and back at the return | 7.78 ns | 21.74, 15.67, 14.40, 14.07, 13.96 | none |
| S4 | Low-impedance copies `g1c` (4 units) and `g8c` (64 units) on four pfets each, each with 200 fF. `kst` goes to `g1c` from `q8` to `q13` and to `g1` from `q12`, then at the return to `g8c` from `q13` to `q16` and to `g8` from `q15` (chain lengthened by `q16`) | 1.54 ns | 23.43, 22.18, 21.93, 21.89, 21.90 | 2.3 and 8.0 uA |
| S4, ratio 14 | as S4 | 1.28 ns | 20.91, 19.87, 19.67, 19.63, 19.63 | 2.3 and 8.0 uA |
| S5, ratio 12 | S4 with the reference at four times its current (`XMg1s`, `XMg8s` and `XMg1` m=4, `XMg8` and the copy `XMg8c` four times the ratio) | **0.248 ns** | 19.02, 18.96, 19.09, 19.17, 19.21 | 4.1 and 13.9 uA |
| S5, ratio 13 | as S5 | **0.287 ns** | 20.42, 20.34, 20.49, 20.58, 20.63 | 4.1 and 13.9 uA |
| S5, ratio 13, reference at twice its current | as S5 | 0.324 ns | 19.99, 19.67, 19.73, 19.80, 19.84 | 2.9 and 10.0 uA |
| S5, ratio 14 | as S5 | 0.329 ns | 21.80, 21.71, 21.88, 21.99, 22.04 | 4.1 and 13.9 uA |
| C13 | S5 at ratio 13 with L1 and L2 below, the chain kept up to `q16` for the copies | **0.261 ns** | 20.31, 20.14, 20.27, 20.36, 20.40 | 4.1 and 14.3 uA |
| C16 | C13 at ratio 16 | 0.379 ns | 24.42, 24.20, 24.38, 24.51, 24.58 | 4.1 and 14.3 uA |

The first version of S4 used copies at twice the unit current, switches of 0.42 um and a coarse window from `q8` to `q11`. It gave 1.98 ns (1.45 ns at ratio 13, steady done 18.3 ns), because `kst` had not reached `g1c` when the fine switch closed.

The project bench on C13 (scratch worktree, `signoff sim signoff/ardent_pipe.toml done_timing --corner ss -j 1`, 2.6 minutes of wall time) reports a first done of 20.35 ns, a spread of 0.262 ns and a load shift of 0.029 ns, so by its own figures both rows are met. The budgets are not kept, as the single-handover screen shows.

| Attempt | tt | ss trim | ss corner | ss hot | ff trim | ff corner | ff hot | Drifts (%) | Done at ss corner |
|---|---|---|---|---|---|---|---|---|---|
| Attempt 9 (note) | 8.40 | 8.88 | 8.67 | 8.76 | 7.51 | 7.31 | 7.29 | -2.35, -1.42, -2.63, -2.91 | 22.7 ns |
| S2 | 8.409 | 8.877 | 8.669 | 8.749 | 7.523 | 7.333 | 7.308 | -2.33, -1.44, -2.52, -2.86 | 22.59 ns |
| S3 | 8.371 | 8.843 | 8.637 | 8.720 | 7.493 | 7.302 | 7.278 | -2.32, -1.39, -2.54, -2.86 | 21.79 ns |
| S4 | 8.430 | 8.910 | 8.702 | 8.790 | 7.530 | 7.345 | 7.322 | -2.34, -1.35, -2.45, -2.76 | 23.47 ns |
| S5, ratio 12 | 8.275 | 8.734 | 8.514 | 8.616 | 7.429 | **7.236** | 7.206 | -2.52, -1.35, -2.60, **-3.00** | 19.07 ns |
| S5, ratio 13 | 8.327 | 8.797 | 8.581 | 8.678 | 7.462 | **7.270** | 7.244 | -2.45, -1.35, -2.58, -2.92 | 20.47 ns |
| C13 | 8.316 | 8.785 | 8.574 | 8.668 | 7.456 | **7.254** | 7.237 | -2.40, -1.33, -2.70, -2.94 | 20.37 ns |
| C16 | 8.440 | 8.936 | 8.735 | 8.817 | 7.533 | 7.340 | 7.326 | -2.25, -1.32, -2.57, -2.75 | 24.47 ns |

The ff hot drift of S5 at ratio 12 is -3.002 %.

Four more variants tried to bring the spread under 0.3 ns at ratio 15 and 16, where the ff corner keeps its gain. The reference at six times its current gave 0.391 ns at ratio 15 and 0.440 ns at ratio 16, copies at eight times gave 0.377 ns, and reference and copies both at six times gave 0.438 ns. Probes of the ratio 16 run with the reference at six times show the step held within 0.16 mV over the five handovers, while `g1` and `g8` fall together by 2.1 mV as `gbp` climbs from 0.4805 to 0.4899 V, and done comes a little later at every handover. With `gbp` held at 0.4805 V by a source in the deck, that variant gives 26.41, 26.08, 26.09, 26.12 and 26.14 ns, and C13 gives 21.65, 21.31, 21.31, 21.33 and 21.34 ns (0.34 ns). Once the step is held, the first handover after the long idle is still about 0.33 ns late, and the climb of `gbp` works against it. With `gbn` also held (1.1312 V), C13 gives 21.64, 21.21, 21.15, 21.14 and 21.14 ns (0.50 ns), and attempt 9 gives 23.37, 20.36, 19.58, 19.37 and 19.31 ns (4.07 ns). The late first handover therefore comes neither from the step nor from the bias string, and C13 meets 0.3 ns partly because the climb of `gbp` cancels it. We have not yet found which node the first handover starts from differently.

### The spread against the budgets

S5 and C13 meet the spread, and they hold every screened drift within 3 % at ratio 13, but none of them keeps both the steady done at ss (at most 18.7 ns) and a gain of at least 7.3 at the ff corner. The ratio sets both. At ratio 12 the steady done is 19.0 to 19.2 ns and the ff corner gives 7.236, at ratio 13 it is 20.1 to 20.6 ns with 7.254 to 7.270, and at ratio 16 the ff gain comes back but done moves to 24.2 to 24.6 ns and the spread grows to 0.38 ns.

Attempt 9 holds both budgets only because of the loss that the spread row forbids. Five handovers with both inputs (scratch copy of the bench deck with +-20 mV, gain read 0.5 ns after each done, about 3 minutes per run) give these gains:

| Cell | Corner | Done, handovers 1 to 5 (ns) | Gain, handovers 1 to 5 |
|---|---|---|---|
| Attempt 9 | ss corner | 22.68, 19.75, 18.99, 18.78, 18.71 | 8.675, 8.543, 8.503, 8.491, 8.487 |
| Attempt 9 | ff corner | 3.59, 3.50, 3.49, 3.49, 3.49 | 7.309, 7.285, 7.282, 7.281, 7.281 |
| C13 | ss corner | 20.31, 20.14, 20.27, 20.36, 20.40 | 8.575, 8.559, 8.563, 8.566, 8.568 |
| C13 | ff corner | 3.32, 3.33, 3.33, 3.33, 3.33 | 7.250, 7.244, 7.243, 7.242, 7.242 |

The 7.31 at the ff corner is a first handover after a long idle, and the 18.7 ns at ss is a steady sequence. In steady operation the cell gives 7.28 at the ff corner. A detector without memory has one K at every corner, and on these runs no K gives both figures. C13 needs up to 1.7 ns of the roughly 2 ns that the ss conversion cycle had to spare, and it gives an ff corner gain of 7.25. The next section says why it went into the cell all the same.

The residue bench on C13 (scratch worktree, `signoff sim signoff/ardent_pipe.toml residue --corner ss,ff --samples 0 -j 2`, 3.1 minutes of wall time, no mismatch samples) gave a gain of 8.547, INL 0.10 % and done at 20.40 ns at ss, and 7.174, INL 0.30 % and done at 3.33 ns at ff. The cell gives 8.65, 0.09 % and 22.8 ns at ss, and 7.23 and 0.30 % at ff.

### Attempts on the load

Done moves with 60 fF on a node for one of four reasons, and each attempt below is aimed at one of them.

| Attempt | Change | Reason | Static current added, ss and ff |
|---|---|---|---|
| L1 | The trip is armed by `y4` going high after `q8` (node `armb`, precharged while `q8` is low, with a weak keeper) instead of being enabled by `q15`. `q10` to `q15` removed | With `q8` slow the step came after the enable, so done fired at the enable | none |
| L2 | L1, with every chain inverter six times wider at the same length, the trip gate four times and the done latch three times | 60 fF on a minimum chain stage delayed `q6` by 2.1 ns (1.09 to 3.19 ns after the handover), and done moves by about 6 ns per ns of release delay at ss | none at ss, 0.3 uA at ff |
| L3 | L2, with the four comparator inverters three times wider | The stages slow down by ns while `x1` moves by less than 1 mV/ns | 71 and 527 uA |
| L4 | L2, with the replica cascodes `XMrca`, `XMrcb` on `gbp` instead of `gcp`, so `rda` stays near its working level in idle | `rda` falls by about 0.6 V at every handover, and its charge passes into the diode | 1.0 and 49 uA |
| L5 | The copies and the stronger reference of S5 | `kst` and `g1` are driven from the reference, so 60 fF there moves the step | as S5 |
| L6 | C13, with `q1` to `q8` 24 times wider instead of 6 | what L2 left on `q1`, `q2` and `q4` | none |

Shift of done with 60 fF (ns) on a single handover at the ss corner, with the done of the same run without the load:

| Node | Attempt 9 | L1 | L2 | L3 | L4 | L5 (S5, ratio 13) | C13 | L6 |
|---|---|---|---|---|---|---|---|---|
| no load, done | 22.73 | 22.73 | 22.67 | 24.75 | 21.67 | 20.47 | 20.37 | 19.81 |
| `q8` | -18.24 | -0.18 | -0.04 | | | | | |
| `q6` | +12.44 | +12.46 | -0.08 | | | | | -0.26 |
| `q5` | +3.14 | +3.14 | -0.06 | | | | | -0.06 |
| `q4` | | | +2.06 | +2.12 | +2.44 | | +1.80 | +0.66 |
| `q3` | +2.30 | | +0.18 | | | | | +0.12 |
| `q2` | | | -1.42 | | | | -1.00 | -0.88 |
| `q1` | | | -1.96 | -1.78 | -1.32 | | -1.80 | -0.58 |
| `rda` | -10.96 | -10.96 | | | +11.14 | | -10.08 | |
| `rdb` | | | | | +12.34 | | | |
| `da` | +3.42 | +3.44 | | | +1.90 | | +3.30 | |
| `db` | +4.12 | +4.14 | | | +2.34 | | +3.98 | |
| `kst` | -6.24 | -6.24 | -6.24 | | | -0.14 | -0.16 | |
| `g1` | +0.50 | +0.52 | +0.50 | | | +0.08 | +0.10 | |
| `x1` | +0.60 | | +0.82 | -0.34 | | | +1.24 | |
| `y1` | +1.84 | | +1.88 | -0.40 | | | +2.08 | |
| `x2` | +0.64 | | +0.68 | -0.68 | | | | |
| `y2` | +2.76 | +2.78 | +2.74 | +1.52 | | | +2.70 | |
| `x3` | +1.18 | | +1.30 | +2.44 | | | +1.22 | |
| `y3` | +1.96 | | +2.02 | +1.10 | | | +1.98 | |
| `y4` | +0.60 | +0.60 | +0.50 | +0.66 | | | +0.48 | |
| `trd` | +1.60 | | +0.44 | +0.48 | | | +0.46 | |

The copies of L5 themselves (`g1c`, `g8c`) and the nodes `g8`, `q12` and `q13` moved done by 0.16 ns or less, and in C13 `armb` and `q9` to `q16` moved it by 0.06 ns or less. On the five-handover deck 60 fF on `q8` moved the first done by -0.20 ns (L1), -0.03 ns (L2), -0.04 ns (L3), -0.03 ns (L4) and +0.03 ns (C13).

| Attempt | Spread | Done, handovers 1 to 5 (ns) | Drifts (%) | ff corner gain |
|---|---|---|---|---|
| L1 | 3.91 ns | 22.69, 19.80, 19.05, 18.84, 18.78 | -2.36, -1.42, -2.60, -2.90 | 7.316 |
| L2 | 4.29 ns | 22.62, 19.47, 18.65, 18.40, 18.33 | -2.29, -1.42, -2.80, -2.95 | 7.294 |
| L3 | 4.87 ns | 24.70, 21.13, 20.19, 19.92, 19.83 | -1.68, -1.91, -2.52, -2.86 | 7.326 |
| L4 | 3.74 ns | 21.64, 18.89, 18.17, 17.96, 17.90 | **-0.04**, -1.80, -2.77, **-3.03** | **7.218** |

The seven-point gains of L1 and L2 stay within 0.02 of attempt 9's, but the wider chain of L2 brings the ff corner to 7.294, just under 7.3. L3 gives 8.442, 8.893, 8.744, 8.724, 7.515, 7.326 and 7.300, and L4 gives 8.219, 8.624, 8.620, 8.469, 7.423, 7.218 and 7.198, because the warm cascodes move done at ss trim from 12.9 to 10.2 ns.

### What the load attempts show

L1 and L2 clear the delay chain from `q3` to `q8` and the trip, at no static current, and L5 clears `kst` and `g1`. Three groups of nodes remain.

- The first chain stages (`q1`, `q2`, `q4`) still move done by 0.6 to 0.9 ns even at 24 times the minimum width (L6). A release that comes 0.1 ns later moves done by about 0.6 ns at ss, so the chain would need stages that carry 60 fF within a few tens of picoseconds, or a sample instant on the flat top of the loop current.
- The replica drain and the diode (`rda`, `rdb`, `da`, `db`) carry 0.2 to 0.4 uA near done. Every node on that path has a time constant of C n UT / I, so 60 fF changes K by about 60 fF n UT / (I t), a fifth to a third at ss. L4 nearly halved the move on the diodes and turned `rda` from -11 ns into +11 ns. Meeting 0.5 ns there needs about seven times the replica charge `I t` at done, and larger replicas cost the ff corner its gain (attempts 4 and 5).
- The comparator stages slow down by 1 to 3 ns. Three times the width (L3) brought `y1` and `x2` within 0.7 ns but left `y2` at +1.5 ns and `x3` at +2.4 ns, for 71 uA more at ss and 527 uA more at ff, and it moved done 2 ns later.

The bench loads only `q8`. In C13 the most sensitive node is `rda` (-10.1 ns), so the bench reports the row as met (0.029 ns) while eleven screened nodes still miss it (`rda`, `da`, `db`, `x1`, `y1`, `y2`, `x3`, `y3`, `q1`, `q2` and `q4`). The load row is not met by any attempt here. The bench now loads `rda`.

## Attempt 10, the detector in the cell now

C13 became the cell's detector once two other changes had made room for it. The clock_gen timers now spread less over the corners (the note on the spread of the clock_gen timers), which gave the ss conversion cycle about 3 ns more, and the model bench showed that attempt 9's loss of step over repeated handovers was costing SNDR at ss. The model's characterisation converts a staircase of five handovers, as the converter does, so its gain is the steady one, and with attempt 9 that gain fell 3.6 % from the ss trim point to the ss corner (8.644 to 8.329) and 5.0 % in mismatch sample 7, against 2.35 % on the single-handover screen. The model bench at ss with eight fixed-seed samples gave 54.95 dB in sample 7 with attempt 9, and 56.70 to 58.19 dB with C13 (57.48 dB nominal, drift 2.59 %), both in scratch worktrees of the working tree with the new timers and the open-loop centred backend ramp of the characterisation at the time, `signoff sim signoff/ardent_pipe.toml model --corner ss --samples 8 -j 3`, about 12 minutes each. The longest conversion cycle of those samples with C13 was 48.0 ns (sample 3: 21.16 + 11.90 + 14.97 ns).

The bench of the load row now puts its 60 fF on `rda`, which moves done most in C13.

### The proof runs of attempt 10

| Run | Condition | Must show | Result |
|---|---|---|---|
| 1 | ss, 1.71 V, 0 C | done within the budgets, gain at least 7.9, INL at most 0.4 %, no timeout | Residue bench at the ss corner: gain 8.547, INL 0.097 %, done 20.40 ns, no timeout. Latency and handover margin come from the ramp at ss in the CI run |
| 2 | ss, 1.80 V, 25 C | gain within 3 % of run 1 on the repeated-handover screen | The model's characterisation, which converts five handovers in a row: 8.725 at the trim point against 8.499 at the ss corner, -2.59 %. Over the eight mismatch samples the same drift runs from -1.96 to -3.54 % (sample 5); single handovers give -2.40 % |
| 3 | ff, 1.89 V, 85 C against 1.80 V, 25 C | within 3 %, at least 7.3 | 7.254 against 7.456, -2.70 %. **The 7.3 is missed**; attempt 9's 7.31 was a first handover, and it gave 7.281 in steady operation |
| 4 | ff and ss at 1.71 V, 85 C | within 3 % of the trim points, at least 7.04 | ff 7.237 (-2.94 %), ss 8.668 (-1.33 %) |
| 5 | repeated handovers at the ss corner | done spread under 0.3 ns | **Met: 0.262 ns** (`benches/done_timing.sp`: first done 20.35 ns) |
| 6 | 60 fF on each detector node in turn, ss corner | done moves less than 0.5 ns | **Missed on 11 nodes**; `rda` moves it by 10.1 ns (10.13 ns in the bench). The load attempts above record what was tried |

The residue bench with the fixed-seed samples (`signoff sim signoff/ardent_pipe.toml residue --corner ss,ff --samples 8 -j 3` in the working tree, 26.4 minutes of wall time and 72 minutes of CPU time beside other runs) gave:

| Corner | Nominal gain, INL, done | Gains over 8 samples | INL over 8 samples | Done over 8 samples | Input offset, sample sigma |
|---|---|---|---|---|---|
| ss | 8.547, 0.097 %, 20.40 ns | 8.339 to 8.783 | 0.105 to 0.233 % | 16.3 to 28.5 ns | 3.34 mV |
| ff | 7.174, 0.303 %, 3.33 ns | 7.127 to 7.241 | 0.349 to 0.531 % | 3.11 to 3.88 ns | 3.14 mV |

Memory stayed at 0.007 % or less and no sample reached the timeout. The residue rows hold at ss and ff.

### The drift table of attempt 10

`make drift` on the cell (schematic, single handover, `python3 scripts/residue_drift.py --jobs 3` beside other runs, 4.5 minutes of wall time and 12.5 minutes of CPU time):

| process | 1.80 V 25 C | 1.71 V 25 C | 1.89 V 25 C | 1.80 V 0 C | 1.80 V 85 C | 1.71 V 0 C | 1.71 V 85 C | 1.89 V 0 C | 1.89 V 85 C | drift |
|---|---|---|---|---|---|---|---|---|---|---|
| tt | 8.316 | 8.245 | 8.328 | 8.339 | 8.195 | 8.245 | 8.127 | 8.366 | 8.167 | 2.27 % |
| ss | 8.785 | 8.682 | 8.809 | 8.754 | 8.728 | 8.574 | 8.668 | 8.821 | 8.704 | 2.40 % |
| ff | 7.456 | 7.388 | 7.462 | 7.487 | 7.300 | 7.408 | 7.237 | 7.504 | 7.254 | 2.94 % |

Every process holds 3 % with the combined ends.

## The drift table of the fixed-current cell

`make drift` now also runs the combined ends. On the cell with the fixed-current detector (schematic, with the amplifier idle interlock in clock_gen, which the amplifier bench does not contain), it took 1.8 minutes of wall time and 7.2 minutes of CPU time with `--jobs 6`:

| process | 1.80 V 25 C | 1.71 V 25 C | 1.89 V 25 C | 1.80 V 0 C | 1.80 V 85 C | 1.71 V 0 C | 1.71 V 85 C | 1.89 V 0 C | 1.89 V 85 C | drift |
|---|---|---|---|---|---|---|---|---|---|---|
| tt | 8.405 | 8.105 | 8.499 | 8.448 | 8.159 | 8.172 | 7.736 | 8.547 | 8.271 | 7.96 % |
| ss | 8.474 | 8.067 | 8.639 | 8.400 | 8.401 | 7.960 | 7.909 | 8.605 | 8.552 | 6.67 % |
| ff | 7.648 | 7.433 | 7.708 | 7.712 | 7.371 | 7.527 | 7.054 | 7.770 | 7.444 | 7.77 % |

The combined low-supply hot end is the worst at every process.

## Netlist of attempt 8

The lines that replaced the fixed-current done reference (from `* reservoir current sense` to the timeout), with the bias string they were screened with. The lines below are copied from the scratch cell, which is not kept.

```
XRb1 vdd gbn vss sky130_fd_pr__res_high_po_0p35 l=43 $ gbn at about 0.6 vdd, 10 uA in the string
XRb2 gbn gbp vss sky130_fd_pr__res_high_po_0p35 l=60 $ middle of the string
XRb3 gbp vss vss sky130_fd_pr__res_high_po_0p35 l=40 $ sets gbp

* done on a current ratio
XMra rda cinp spa spa sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMrb rdb cinn spb spb sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMrca da gcp rda vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMrcb db gcp rdb vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMda da da vss vss sky130_fd_pr__nfet_01v8_lvt w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMdb db db vss vss sky130_fd_pr__nfet_01v8_lvt w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMwa da amp vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMwb db amp vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMzvm vm ampb gbp vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XCva da vm sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XCvb db vm sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XMq1n q1 ampd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMq1p q1 ampd vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMq2n q2 q1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMq2p q2 q1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMq3n q3 q2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMq3p q3 q2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMq4n q4 q3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMq4p q4 q3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMq5n q5 q4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMq5p q5 q4 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMq6n q6 q5 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMq6p q6 q5 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMq7n q7 q6 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMq7p q7 q6 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMq8n q8 q7 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMq8p q8 q7 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMq9n q9 q8 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMq9p q9 q8 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMq10n q10 q9 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMq10p q10 q9 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMq11n q11 q10 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMq11p q11 q10 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMq12n q12 q11 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMq12p q12 q11 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMq13n q13 q12 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMq13p q13 q12 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMq14n q14 q13 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMq14p q14 q13 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMq15n q15 q14 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMq15p q15 q14 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* ptat step
XMg1s g1 gbp vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMg8s g8 gbp vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMg1 g1 g1 vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMg8 g8 g8 vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=8
XCg1 g1 vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XCg8 g8 vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XMkl kst q7 g8 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMkh kst q8 g1 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XCk kst x1 sky130_fd_pr__cap_mim_m3_1 w=2.8 l=2.8
* stage 1
XC1 vm x1 sky130_fd_pr__cap_mim_m3_1 w=3 l=3
XMi1n y1 x1 vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMi1p y1 x1 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMaz1 x1 q3 y1 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* stage 2
XC2 y1 x2 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XMi2n y2 x2 vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMi2p y2 x2 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMaz2 x2 q5 y2 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* stage 3 and trip
XC3 y2 x3 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XMi3n y3 x3 vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMi3p y3 x3 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMaz3 x3 q7 y3 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMi4n y4 y3 vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMi4p y4 y3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMt1n trd y4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMt2n trd q15 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMt1p tr1 y4 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMt2p trd q15 tr1 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
```
