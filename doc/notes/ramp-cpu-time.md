# CPU time of a ramp part

The plan gave a ramp part about 6 minutes of one core at ss. In the first whole sign-off run on this machine (`signoff run signoff/ardent_pipe.toml`, 8 cores, eight parts at a time), part 1 at ss took 228 s of elapsed time for 6002 accepted time points and 30,191 Newton iterations over 533 ns of simulated time, and part 1 at tt took 274 s. Eight parts of one corner finished in about 4.5 minutes of wall time.

Two settings of the converter deck account for most of the gap to the plan. An XSPICE device (the d_cosim output logic) makes ngspice lower the truncation tolerance of the whole circuit to 1, and we put it back to the default of 7 with `xtrtol`. On a three-sample tt run (scratch bench, not kept) that cut the time points from 4744 to 2665 and the run time from 254 s to 169 s, with the same codes, and moved the latency by 1.1 ns. KLU instead of the default Sparse solver then took the same run from 169 s to 122 s.

The output logic's gate-level power transient, about 10,000 transistors, was the longest single run: 33 minutes with Sparse over 450 ns, and about 10 minutes with KLU over 350 ns.

The `xtrtol` of 7 was later taken back to 1, because it moved single codes by up to 2 LSB, and then set to 3 once the bootstrap switch was fixed (see the note on the simulator's truncation tolerance).

## Where a part spends its steps

We profiled part 4 at tt with the first-cut switch and `xtrtol=1` (a scratch copy of the clean-clone CI run's deck with `stop when time = ...` and `rusage` at every nanosecond from 229.5 to 281.5 ns and every 10 ns elsewhere, not kept). It took 376 s, 59,841 Newton iterations and 12,376 accepted time points, and 77 % of the transient time went into loading the matrix, that is, evaluating the transistors. The stops themselves add about three time points each.

| Phase of the conversion sampled at 230 ns | Span | Newton iterations | Iterations per ns | Time points per ns | Iterations per point |
|---|---|---|---|---|---|
| sampling edge and coarse SAR | 229.5 to 239.5 ns | 2639 | 264 | 66 | 4.0 |
| amplification (`amp` high, before handover) | 239.5 to 248.5 ns | 325 | 36 | 13 | 2.7 |
| backend SAR | 248.5 to 259.5 ns | 2643 | 240 | 60 | 4.0 |
| idle until `amp` falls | 259.5 to 264.5 ns | 154 | 31 | 13 | 2.4 |
| `amp` falls, residue reset | 264.5 to 266.5 ns | 346 | 173 | 42 | 4.2 |
| tracking | 266.5 to 279.5 ns | 338 | 26 | 13 | 2.0 |

The two SAR phases take 82 % of a period's 6445 iterations. The reset before the first sampling edge (0 to 80 ns) takes 2647 iterations (4.4 % of the part), and the conversion after the last sampling edge that the part needs (480 to 533 ns, for the last code and its handover margin) about 6300 (10.5 %).

Everywhere outside the two SAR phases the step sits at exactly 0.1 ns. The deck's `tran 0.1n` gives no maximum step, and ngspice then takes the print step as the largest step. We tried a maximum step of 1 ns on top of `xtrtol=3` (scratch copies of the bench, part 4, schematic). It cut the Newton iterations from 44,398 to 36,784 at tt and from 43,705 to 36,910 at ss, but the falling edge of `amp`, which a slow internal delay sets 7.5 ns after backend done, moved by 0.4 to 1.1 ns, so the printed idle time moved by up to 1.3 ns (26.339 against 25.754 ns at tt). At ss the last code moved from 927 to 928 and the local INL from 0.398 to 0.435 LSB. The deck keeps the 0.1 ns step.

The reset phase and the conversion after the last sample were left as they are. The synchroniser needs two falling `clk` edges after `rst_n` rises, and the last code only reaches the output register on the second rising edge after its sampling edge.

We also tried `.option bypass=1`, which lets ngspice skip the evaluation of a transistor whose voltages have not moved (part 4 at tt, `xtrtol=3`, scratch copy). The codes stayed the same, but the first conversion's latency grew from 25.41 to 29.59 ns and the shortest idle time fell from 25.75 to 21.70 ns, and the iteration count (44,628) and the time spent evaluating the transistors did not fall, so the deck leaves bypass off, as ngspice does by default.

Before the transient, ngspice spent about 40 s of every part expanding the subcircuits and parsing the kit's models, because the converter decks run in a folder without the kit's `.spiceinit`. `scripts/converter_deck.py` now writes `set ng_nomodcheck` and `set skywaterpdk` there. Part 4 at tt (`xtrtol=3`, scratch copy) then gave the same codes, figures and iteration count (44,398), and the expansion took 17.3 s instead of 30.0 s. The kit's `ngbehavior=hsa` is still left out of these decks, since it could change how the models are read.
