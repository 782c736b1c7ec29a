# Conversions in a row at ss under mismatch

At ss the second half of the pipeline used to be the amplifier, the backend and both clock_gen timers in series: backend done started the backend reset delay, its end cleared `amp`, and only then did the amplifier's reset and its idle timer begin. That added up to about 22 + 13 + 7 + 7 ns in a mismatch sample whose amplifier is a little slow, over the 50 ns period. Each handover then waited for the interlock rather than for coarse done, came later than the one before, and shortened the next sample's tracking, which starts at amplifier done, until a sampling edge came before tracking had started.

## How it showed

The sequence bench (`benches/sequence.py`) converts +12.5 mV for 32 periods in a row on the whole converter at ss, with fixed-seed mismatch samples 1 to 3. Its first run, on the cells of ddccaea (`signoff sim signoff/ardent_pipe.toml sequence --corner ss --samples 3 -j 3`), gave:

| Seed | Samples lost | Codes not valid | Largest distance from the median code | Latency, first to last | Worst latency |
|---|---|---|---|---|---|
| 1 | 1 | 1 | 12 LSB | +9.79 ns | 63.77 ns |
| 2 | 0 | 0 | 1 LSB | +12.18 ns | 58.26 ns |
| 3 | 2 | 2 | 33 LSB | +5.61 ns | 66.18 ns |

The handover after the sampling edge grew by 1.2 ns a period at seed 3 (11.8 ns to 28.3 ns over 14 periods), 0.8 ns at seed 1 and 0.4 ns at seed 2, so the cycle ran at about 51.2, 50.8 and 50.4 ns. The samples just before a loss tracked for 0.3 to 2.0 ns, and those that tracked for under 1.5 ns converted 4 to 33 LSB off. The latency row itself was met, because a lost sample restarts the sequence. The ramp had not seen this because it converts eight levels at the nominal corners only, and the model's mismatch samples take their cycle from block characterisation with an ideal vcm, where every ss sample fitted the period.

## Fix

clock_gen now has a second control, `amplify`, which is the amp latch and not backend done. It drives the residue core, so the amplifier's reset starts at backend done. `amp` still holds the backend's trials and the coarse hold bank, so the raw code stays for the output logic until the backend reset delay has passed. The idle timer starts from `amplify`, so it runs beside the reset delay instead of after it, and the next handover waits for both. The handed-over latch is set from `amplify`, because `amp` is still up after the amplifier's reset has cleared its done and would set the latch again.

`make idle` gives 6.20, 6.80 and 5.93 ns from `amplify` falling to `busy` low at tt, ss and ff, and 7.04, 7.98 and 6.59 ns to the next `amplify` rising, where the backend reset delay now binds. The model's timing characterisation at ss gives a handover wait of 8.24 ns (`signoff sim signoff/ardent_pipe.toml model --corner ss --samples 0`), so its cycle is 19.47 + 12.52 + 8.24 = 40.2 ns, and the SNDR stayed at 57.47 dB.

With that cell alone the sequence bench lost no sample and set every handover by coarse done (11.7 to 11.8 ns after the edge), but the latency still grew by 0.50, 1.11 and 1.12 ns from the first conversion to the last, against the row's 1 ns. At seed 3 the amplifier took 22.1 ns in the first conversion and about 22.3 ns later, while the backend slowed from 12.6 ns to about 13.6 ns over the first seven periods. That is the vcm drift after reset (the note on vcm drift): every amplifier reset draws charge from vcm, and the divider's 26 kohm source lets it settle about 10 mV low (measured at tt in that note), which slows the backend comparator.

## The vcm divider

The latency growth row was then attempted through the divider. Seed 3 was run on scratch copies of the cell netlist with only ref_network changed (the bench on the run folder's header, one run each, about 9 minutes).

| Divider halves | vcm capacitor | Latency, first to last | Backend, first and last |
|---|---|---|---|
| 52 um (as built) | 4 pF | +1.12 ns | 12.64, 13.60 ns |
| 13 um | 4 pF | +0.58 ns | 12.67, 12.88 ns |
| 13 um | 16 pF | +0.23 ns | 12.65, 12.78 ns |
| 52 um | 16 pF | +1.15 ns | 12.61, 13.45 ns |
| 26 um | 4 pF | +0.85 ns | 12.64, 13.06 ns |
| 26 um | 16 pF | +0.69 ns | 12.62, 13.00 ns |

A larger capacitor alone does not help, because the settled drop is the divider's source resistance times the average current that the resets draw. Halves of 26 um with 16 pF, run at all three seeds, gave +1.44, +0.52 and +0.69 ns. Seed 1 missed because its last conversion took a backend decision near balance, 13.50 ns against 12.3 to 12.7 ns for the others. Halves of 13 um with 16 pF met the row at all three seeds (+0.28, +0.33 and +0.23 ns), and ramp part 4 at tt gave a local INL of 1.346 LSB with the model within 1 LSB of every code. That divider draws 34 uA at tt, and its 10 ohm reference feeds then drop by about 0.34 mV each. The reference span shrinks by 0.08 %, about 0.4 LSB at the ends of the ramp, and the model's characterisation, whose references carry no divider, does not see it. At the crossing with typical devices and low R and C, ramp part 4 then gave 941 at +659.75 mV against the model's 939, over the 1.5 LSB of the agreement row, and 940 with the divider as built (`signoff sim benches/crossings.toml ramp --corner tt_rc_low --at part=4`). The divider is therefore as built, and the latency growth row is listed in `signoff/pending`. Meeting it that way needs the model's characterisation to carry the reference load of the divider.

A first look used an ideal 0.9 V source in place of the divider. Its figures are not comparable, because removing three instances changed the mismatch draw of every instance after them (codes 516 and 517 instead of 515 and 516).

## Result

The sequence bench at ss on the kept cells, seeds 1 to 3 (`signoff sim signoff/ardent_pipe.toml sequence --corner ss --samples 3 -j 3`, 8.9 minutes with three runs at once, about 8.6 minutes of CPU each):

| Seed | Samples lost | Codes not valid | Largest distance from the median code | Latency, first to last | Worst latency | Shortest tracking |
|---|---|---|---|---|---|---|
| 1 | 0 | 0 | 0 LSB | +0.50 ns | 48.05 ns | 15.00 ns |
| 2 | 0 | 0 | 1 LSB | +1.11 ns | 46.83 ns | 16.39 ns |
| 3 | 0 | 0 | 1 LSB | +1.12 ns | 48.26 ns | 15.53 ns |

Every handover comes 11.7 to 11.8 ns after its sampling edge, so coarse done sets it. With the amplifier at about 22.3 ns and the backend at 13.6 ns at seed 3, and the next request 7.6 ns after the reset starts (`make idle` at ss), the cycle needs about 44 ns of the 50.

The latency growth row compares two single conversions. Besides the drift of vcm over the first periods, one backend decision near balance adds up to 2 ns to a conversion (seed 1 with the 13 um divider, third conversion, 14.32 ns of backend against 12.3 to 12.7 ns), so the row can also miss by the decision time alone.

## Not run

The sequence bench was run at ss only, at +12.5 mV only, and on the schematic. The crossings were run on ramp part 4 only (the note on corner crossings).
