# Conversions in a row at ss under mismatch

At ss the second half of the pipeline is the amplifier, the backend and both clock_gen timers in series: backend done starts the backend reset delay, its end clears `amp`, and only then do the amplifier's reset and its idle timer begin. In a mismatch sample whose amplifier is a little slow that added up to more than the 50 ns period. Each handover then waited for the interlock rather than for coarse done, came later than the one before, and shortened the next sample's tracking, which starts at amplifier done, until a sampling edge came before tracking had started. Attempt 2 (a shorter amplifier idle timer) fitted the cycle, and attempt 3 (a stiffer vcm divider) took out the creep that remained; both are in the cells.

## How it shows

The sequence bench (`benches/sequence.py`) converts +12.5 mV for 32 periods in a row on the whole converter at ss, with fixed-seed mismatch samples 1 to 3. On the cells of ddccaea (`signoff sim signoff/ardent_pipe.toml sequence --corner ss --samples 3 -j 3`, 8.4 minutes with three runs at once, 8.3 minutes of CPU each):

| Seed | Samples lost | Codes not valid | Largest distance from the median code | Latency, first to last | Worst latency |
|---|---|---|---|---|---|
| 1 | 1 | 1 | 12 LSB | +9.79 ns | 63.77 ns |
| 2 | 0 | 0 | 1 LSB | +12.18 ns | 58.26 ns |
| 3 | 2 | 2 | 33 LSB | +5.61 ns | 66.18 ns |

The handover after the sampling edge grew by 1.2 ns a period at seed 3 (11.8 ns to 28.3 ns over 14 periods), 0.8 ns at seed 1 and 0.4 ns at seed 2, so the cycle ran at about 51.2, 50.8 and 50.4 ns. The samples just before a loss tracked for 0.3 to 2.0 ns, and those that tracked for under 1.5 ns converted 4 to 33 LSB off. The latency row itself holds, because a lost sample restarts the sequence. The ramp does not see this because it converts eight levels at the nominal corners only, and the model's mismatch samples take their cycle from block characterisation with an ideal vcm, where every ss sample fits the period.

## Attempt 1: the amplifier's reset at backend done

clock_gen got a second control, `amplify`, the amp latch and not backend done, for the residue core. The amplifier's reset and its idle timer then started at backend done, while `amp` still held the backend's trials and the coarse hold bank for the output logic until the backend reset delay had passed, so the two timers ran side by side. The handed-over latch was set from `amplify`, because `amp` stays up after the amplifier's reset has cleared its done. `make idle` gave 6.20, 6.80 and 5.93 ns from `amplify` falling to `busy` low at tt, ss and ff, and the model's timing characterisation at ss a handover wait of 8.24 ns.

The sequence bench at ss then lost no sample, kept every code valid and within 1 LSB of the median, and set every handover by coarse done (11.7 to 11.8 ns after the edge). The cycle needed about 44 ns of the 50. The latency still grew by 0.50, 1.11 and 1.12 ns from the first conversion to the last at seeds 1, 2 and 3, against 1 ns, because the backend slowed by about 0.9 ns over the first seven periods while vcm settled lower (below). Ramp part 4 held at the five crossings (local INL 0.65 to 1.31 LSB, model within 1 LSB).

The clean-clone CI run of d1d4345 with this cell missed the model's agreement at ss: ramp part 5 gave 941 against the model's 944 at +684.65 mV, and part 7 gave 973 against 976 at +734.45 mV. Every other row held as before. At +684.65 mV the coarse code was 30 where the cells of ddccaea give 29 (residues -26.0 and +23.4 mV at handover). One coarse decision near balance went the other way, and the nominal trim's sawtooth at the ss gain turns the other path into 2 to 3 LSB. With the old timing the amplifier's reset comes about 4 ns into the coarse conversion at ss and lowers the floating plates' common mode by about 3 mV. With the new timing it came about 3.5 ns before the sampling edge, the plates still held the input within 0.02 mV at the edge, and the coarse residues at handover moved by up to 1.7 mV at the same coarse codes. A scratch run of part 5 with vcm held by an ideal 0.9 V source gave the same 941. The cell was not kept.

Any change that starts the amplifier's reset earlier at ss moves it out of the coarse conversion, and with it the coarse decisions near balance. The next attempts therefore shorten the cycle without moving the reset.

## Attempt 2: a shorter amplifier idle timer

The amplifier's reset still starts when `amp` falls, after the backend reset delay, so nothing in the coarse conversion moves. Only the idle timer, which holds the next handover request until `amp` has been low long enough, is shorter: its poly resistor went from 108 to 54 um. The timer exists so that a late done cannot cut the amplifier's reset short, and the reset needs far less than the 5 ns that it gave. The memory case of the residue bench, run with 2 ns and 3 ns from `amp` falling to the next handover (scratch copies of the deck, `signoff sim signoff/ardent_pipe.toml residue --corner tt,ss,ff -j 3`):

| Idle | tt | ss | ff | Worst of 8 samples at ss |
|---|---|---|---|---|
| 5 ns (CI run of f27b9a7) | 0.000 % | 0.004 % | 0.000 % | 0.007 % |
| 3 ns | 0.019 % | 0.040 % | 0.001 % | 0.213 % |
| 2 ns | 0.292 % | 0.203 % | 0.033 % | not run |

Memory rises fast below 3 ns, so the memory case now runs at 3 ns. `tests/clock_gen_idle.py` on a scratch copy extended to the crossings gives `amp` low for 3.78, 4.39 and 3.49 ns at tt, ss and ff, 4.40 at ss hot, 3.33 at ff cold, 3.42 at ff low hot, 4.19 and 3.34 ns at tt with high and low R and C, so the shortest is 0.34 ns over the measured idle. The backend reset delay is unchanged, because it keeps the raw code and the coarse hold bank for the output logic and it sets when the amplifier's reset comes in the coarse conversion, which attempt 1 showed moves coarse decisions near balance.

The sequence bench at ss with this cell and the divider as built lost no sample, kept every code valid and within 1 LSB of the median, and set every handover by coarse done (11.8 to 11.9 ns after the edge):

| Seed | Latency, first to last | Worst latency | Backend, first and last | Shortest room before coarse done |
|---|---|---|---|---|
| 1 | +0.83 ns | 48.09 ns | 12.38, 13.25 ns | 1.97 ns |
| 2 | +1.82 ns | 47.92 ns | 12.35, 14.15 ns | 2.03 ns |
| 3 | +1.17 ns | 48.61 ns | 12.63, 13.58 ns | 1.38 ns |

The room is the time from the end of the idle timer (4.39 ns after `amp` falls at ss) to the handover that coarse done sets, read from the bench's saved `amp` and `bdone` waveforms by a scratch script (not kept). The latency still crept up as vcm settled low (below), and at seed 2 the last conversion also took a backend decision near balance (code 521 against 520 elsewhere, 14.15 ns of backend). Growth missed the 1 ns row at seeds 2 and 3.

## Attempt 3: a stiffer vcm divider

The backend plates' resets draw vcm's only load current, so vcm settles below the midpoint by the divider's source resistance times that current, and the backend comparator at ss slows with it. The divider's halves went from 52 to 24 um (about 24 kohm each, 12 kohm source), on top of attempt 2. An operating point of ref_network alone gives 18.1, 16.7 and 19.9 uA through the divider at tt, ss and ff, within the 20 uA budget, and 0.2 mV of drop on each 10 ohm reference feed. Halves of 22 um gave 21.6 uA at ff, over the budget.

| Divider halves | Latency, first to last (seeds 1, 2, 3) | Backend, first to last |
|---|---|---|
| 52 um (attempt 2) | +0.83, +1.82, +1.17 ns | +0.87, +1.80, +0.95 ns |
| 24 um (kept) | +0.44, +0.37, +0.61 ns | +0.31, +0.34, +0.35 ns |
| 22 um | +0.33, +0.29, +0.48 ns | |
| 13 um (34 uA, over the budget) | +0.13, +0.15, +0.29 ns | |

With 24 um halves every sample was taken, every code valid and within 1 LSB of the median, the worst latency 47.95, 47.37 and 47.92 ns, and the shortest room before coarse done 2.11, 2.59 and 2.08 ns at seeds 1 to 3. The same bench run by hand on the same header and netlist with seeds 4 to 8 (outside CI, about 9 minutes of CPU each) also took every sample and kept every code valid and within 1 LSB of the median, with growths of +0.14, +0.39, +0.30, +0.63 and +0.46 ns. Their rooms were 4.30, 6.75, 3.99, 0.65 and 1.85 ns. Seed 7 has the slowest amplifier of the eight (24.8 to 25.4 ns from handover to done, against 18.6 to 23.5 ns in the other seven), a worst latency of 49.66 ns and 12.6 ns of tracking, so the cycle fits every sample of the eight, but with under 1 ns to spare in the slowest.

A model characterisation that took vcm and the reference drop from ref_network itself, instead of an ideal 0.9 V through 10 ohm, was tried with it (scratch, not kept). At ss ramp part 6 it moved the model's code at +709.55 mV from 958 to 959 against the transistors' 957, with the old cells as with the new ones, so the characterisation keeps the ideal vcm.

With both changes and the characterisation as before, every ramp part at tt, ss and ff (`signoff sim signoff/ardent_pipe.toml ramp --corner ss -j 3` and `--corner tt,ff -j 5`, before the commit) kept its rows: local INL at most 1.74 LSB, the model within 1 LSB of every code, latency at most 48.26 ns and handover margin at least 12.95 ns at ss, and the shortest idle 6.28 ns at ss (ramp part 9), so the shorter timer never set a handover there. At the five crossings ramp part 4 kept every row except the model's agreement at tt with low R and C, where +659.75 mV gave 941 against the model's 939 (940 with the divider as built). The divider's current through the reference feeds, which the model's characterisation does not carry, moved that code over a boundary; two attempts at it are in the note on the corner crossings, and the miss is listed.

## The vcm divider under attempt 1

Under attempt 1 the latency growth row was attempted through the divider, on scratch copies of the cell netlist at seed 3 with only ref_network changed (one run each, about 9 minutes).

| Divider halves | vcm capacitor | Latency, first to last | Backend, first and last |
|---|---|---|---|
| 52 um (as built) | 4 pF | +1.12 ns | 12.64, 13.60 ns |
| 13 um | 4 pF | +0.58 ns | 12.67, 12.88 ns |
| 13 um | 16 pF | +0.23 ns | 12.65, 12.78 ns |
| 52 um | 16 pF | +1.15 ns | 12.61, 13.45 ns |
| 26 um | 4 pF | +0.85 ns | 12.64, 13.06 ns |
| 26 um | 16 pF | +0.69 ns | 12.62, 13.00 ns |

A larger capacitor alone does not help, because the settled drop is the divider's source resistance times the average current that the resets draw. Halves of 26 um with 16 pF gave +1.44, +0.52 and +0.69 ns at the three seeds; seed 1 missed because its last conversion took a backend decision near balance, 13.50 ns against 12.3 to 12.7 ns for the others. Halves of 13 um with 16 pF met the row at all three seeds (+0.28, +0.33 and +0.23 ns). That divider draws 34 uA at tt, so its 10 ohm reference feeds drop by about 0.34 mV each. The reference span shrinks by 0.08 %, about 0.4 LSB at the ends of the ramp, which the model's characterisation, whose references carry no divider, does not see. At the crossing with typical devices and low R and C, ramp part 4 then gave 941 at +659.75 mV against the model's 939, and 940 with the divider as built. The divider stayed as built.

A first look used an ideal 0.9 V source in place of the divider. Its figures are not comparable, because removing three instances changed the mismatch draw of every instance after them (codes 516 and 517 instead of 515 and 516).

The latency growth row compares two single conversions. One backend decision near balance adds up to 2 ns to a conversion (seed 1 with the 13 um divider, third conversion, 14.32 ns of backend against 12.3 to 12.7 ns), so the row can also miss by the decision time alone.
