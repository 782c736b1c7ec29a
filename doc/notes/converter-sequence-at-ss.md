# Conversions in a row at ss under mismatch

At ss the second half of the pipeline is the amplifier, the backend and both clock_gen timers in series: backend done starts the backend reset delay, its end clears `amp`, and only then do the amplifier's reset and its idle timer begin. In a mismatch sample whose amplifier is a little slow that adds up to more than the 50 ns period. Each handover then waits for the interlock rather than for coarse done, comes later than the one before, and shortens the next sample's tracking, which starts at amplifier done, until a sampling edge comes before tracking has started. This is not mended yet, and the four sequence rows stand in `signoff/pending`.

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

Any change that starts the amplifier's reset earlier at ss moves it out of the coarse conversion, and with it the coarse decisions near balance. The next attempt needs the model and the transistors to take the same coarse decisions near balance at ss, or a cycle that is shorter without moving the reset.

## The vcm divider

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
