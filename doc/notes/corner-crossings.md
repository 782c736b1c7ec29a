# Corner crossings

The three sign-off corners pair slow devices with cold and a low supply, and fast devices with heat and a high supply. The specification's ranges allow other pairings too, and `make crossings` runs the block benches and one ramp part at five of them, outside CI. The corners are defined in `benches/crossings.toml`.

| Crossing | Process | Supply | Temperature | R and C |
|---|---|---|---|---|
| ss_hot | ss | 1.71 V | 85 C | high |
| ff_cold | ff | 1.89 V | 0 C | low |
| ff_low_hot | ff | 1.71 V | 85 C | low |
| tt_rc_high | tt | 1.80 V | 25 C | high |
| tt_rc_low | tt | 1.80 V | 25 C | low |

## Block benches

From `signoff sim benches/crossings.toml residue overrange --corner ss_hot,ff_cold,ff_low_hot,tt_rc_high,tt_rc_low --samples 0 -j 6` on the cells of commit bb7dfac (schematic, no mismatch).

| Crossing | Residue gain | Residue INL | Done after handover | Memory | Coarse step |
|---|---|---|---|---|---|
| ss_hot | 7.44 | 0.145 % | 11.2 ns | 0.006 % | 50.61 mV |
| ff_cold | 7.61 | 0.041 % | 5.3 ns | 0 % | 49.21 mV |
| ff_low_hot | **6.56** | 0.176 % | 6.4 ns | 0 % | 49.25 mV |
| tt_rc_high | 8.18 | 0.088 % | 9.2 ns | 0.001 % | 50.58 mV |
| tt_rc_low | 8.11 | 0.096 % | 6.7 ns | 0 % | 49.29 mV |

Done came from the reservoir-current threshold at every crossing. The passives move the gain by less than 1 %, because the degeneration capacitors and the backend plate are the same MIM unit.

The fast devices at the low supply and 85 C miss the gain row: 6.56 against 7.04. Both the low supply and the heat shorten the share of the degeneration charge that has settled when done falls (4.5 % and 4.8 % at the ff process in the drift table), and at ff they add up. This is the same weakness as the drift over supply and temperature, which stays listed, so the crossing is listed with it in `signoff/pending` rather than mended on its own. An earlier run of the same benches on commit 4e7d1dd, before the done reference moved to its own tap, gave 6.67 there.

## Ramp part 4

From `nice -n 19 signoff sim benches/crossings.toml ramp --corner ss_hot,ff_cold,ff_low_hot,tt_rc_high,tt_rc_low --at part=4 -j 2` on the cells of commit bb7dfac (schematic, the whole converter with the output logic in d_cosim), run beside the clean-clone CI.

| Crossing | Local INL | Latency | Handover margin | Idle | Coarse step |
|---|---|---|---|---|---|
| ss_hot | 0.45 LSB | 33.9 ns | 26.8 ns | 15.2 ns | 50.63 mV |
| ff_cold | 0.50 LSB | 19.1 ns | 37.5 ns | 33.0 ns | 49.25 mV |
| ff_low_hot | 2.04 LSB | 22.5 ns | 35.2 ns | 28.9 ns | 49.28 mV |
| tt_rc_high | 0.79 LSB | 26.7 ns | 31.5 ns | 23.5 ns | 50.60 mV |
| tt_rc_low | 1.26 LSB | 24.1 ns | 34.2 ns | 28.0 ns | 49.33 mV |

The converter keeps every ramp row at all five crossings. At ff_low_hot the low residue gain shows as a larger sawtooth under nominal trim (2.04 LSB against 0.50 LSB at ff_cold), but still within 3 LSB.

## Rerun on commit 2985697

`make crossings` was rerun on the cells of commit 2985697 (schematic, no mismatch), which has the bias and reference of the drift note's attempt 8 and the amplifier idle interlock in clock_gen. It now also runs the model bench at the two low-supply hot crossings. The block benches took about 2 minutes, the five ramp parts about 8 minutes on five cores, and the two model runs 3.5 minutes of wall time and 6.7 minutes of CPU time.

| Crossing | Residue gain | Residue INL | Done | Coarse step | Ramp local INL | Latency | Handover margin | Model error | SNDR (model) |
|---|---|---|---|---|---|---|---|---|---|
| ss_hot | 7.86 | 0.160 % | 10.5 ns | 50.62 mV | 0.64 LSB | 33.1 ns | 27.7 ns | 1 LSB | **53.08 dB** |
| ff_cold | 7.76 | 0.038 % | 4.9 ns | 49.21 mV | 0.50 LSB | 18.7 ns | 38.0 ns | 1 LSB | |
| ff_low_hot | **7.00** | 0.192 % | 5.9 ns | 49.25 mV | 0.85 LSB | 22.1 ns | 35.7 ns | 1 LSB | **53.81 dB** |
| tt_rc_high | 8.36 | 0.067 % | 8.7 ns | 50.58 mV | 0.79 LSB | 26.0 ns | 32.4 ns | 1 LSB | |
| tt_rc_low | 8.36 | 0.069 % | 6.2 ns | 49.29 mV | 1.60 LSB | 23.5 ns | 34.8 ns | **2 LSB** | |

Three things miss. The gain at ff_low_hot is still below 7.04, for the reason above. The model's SNDR misses 55 dB at both low-supply hot crossings, because the trim at 1.80 V and 25 C leaves the gain drift of the drift table (the low-supply hot end is the worst at every process). And at tt_rc_low the model and the transistors differ by 2 LSB at +659.75 mV (941 against 939), against 1.5. The model's input-path error near full scale is characterised from forced conversions at +-0.75 V at the same corner, and the other seven levels agree within 1 LSB, so the miss is at the top of the range with low capacitors. It is listed with the crossings and was not mended this round.

## Rerun with the done on a current ratio

`make crossings` was rerun on the cells with the done on a current ratio and the nfet-timed backend reset delay in clock_gen (schematic, no mismatch), in a scratch worktree of the working tree before its commit, at `nice 10` beside the end of a whole sign-off run. It took 18.2 minutes of wall time and 74.5 minutes of CPU time.

| Crossing | Residue gain | Residue INL | Done | Coarse step | Ramp local INL | Latency | Handover margin | Model error | SNDR (model) |
|---|---|---|---|---|---|---|---|---|---|
| ss_hot | 8.74 | 0.079 % | 14.5 ns | 50.62 mV | 1.21 LSB | 37.7 ns | 23.1 ns | 1 LSB | 57.22 dB |
| ff_cold | 7.53 | 0.150 % | 3.8 ns | 49.21 mV | 0.59 LSB | 18.2 ns | 38.5 ns | 1 LSB | |
| ff_low_hot | 7.26 | 0.131 % | 5.1 ns | 49.25 mV | 0.95 LSB | 21.7 ns | 36.1 ns | 1 LSB | 56.35 dB |
| tt_rc_high | 8.38 | 0.060 % | 8.6 ns | 50.58 mV | 0.79 LSB | 26.4 ns | 32.0 ns | 1 LSB | |
| tt_rc_low | 8.35 | 0.063 % | 6.1 ns | 49.29 mV | 1.50 LSB | 24.0 ns | 34.4 ns | 1 LSB | |

Every row holds at all five crossings now. The gain at ff_low_hot is 7.26 (7.00 before), the model's SNDR at the two low-supply hot crossings is 57.22 and 56.35 dB (53.08 and 53.81 before), and the model agrees with the transistors within 1 LSB at tt_rc_low. The overrange margins at the crossings are 20.5 to 29.7 mV (nominal, no mismatch). The `corner_crossings` pending row is gone.

## Rerun with attempt 10 of the detector

`make crossings` was rerun on the cells of 160793b (attempt 10 of the detector and the resistor timers in clock_gen, schematic, no mismatch). The block benches ran in the working tree before that commit beside other runs; the ramp parts ran at low priority beside the clean-clone CI run of 160793b.

| Crossing | Residue gain | Residue INL | Done | Coarse step | Overrange high, low | Ramp local INL | Latency | Handover margin | Model error |
|---|---|---|---|---|---|---|---|---|---|
| ss_hot | 8.65 | 0.077 % | 13.1 ns | 50.62 mV | 21.1, 20.9 mV | 1.31 LSB | 36.9 ns | 24.0 ns | 1 LSB |
| ff_cold | 7.48 | 0.139 % | 3.5 ns | 49.21 mV | 28.3, 28.0 mV | 0.57 LSB | 17.6 ns | 39.1 ns | 1 LSB |
| ff_low_hot | 7.21 | 0.129 % | 4.7 ns | 49.25 mV | 30.1, 29.8 mV | 0.85 LSB | 21.5 ns | 36.4 ns | 1 LSB |
| tt_rc_high | 8.30 | 0.058 % | 7.9 ns | 50.58 mV | 23.2, 22.9 mV | 1.38 LSB | 25.9 ns | 32.4 ns | 1 LSB |
| tt_rc_low | 8.27 | 0.060 % | 5.4 ns | 49.29 mV | 23.4, 23.2 mV | 1.25 LSB | 23.5 ns | 34.9 ns | 1 LSB |

Every row holds at all five crossings. The lowest gain is 7.21 at ff_low_hot, above 7.04. The model bench at the two low-supply hot crossings (run after the CI run, on the working tree of 091423b) gave SNDR of 58.24 dB at ss_hot and 56.67 dB at ff_low_hot.

## Trial polarity and the threshold part

After the trial decision fix (the note on trial latches that set both polarities near balance), the trial polarity bench and ramp part 9 were run at the five crossings (`signoff sim benches/crossings.toml trial_polarity` and `ramp --at part=9`, cells of f27b9a7, schematic).

| Crossing | Bad trials | Conversions | Slowest coarse done | Part 9 local INL | Part 9 latency |
|---|---|---|---|---|---|
| ss_hot | 0 | 99 | 18.00 ns | 2.09 LSB | 39.2 ns |
| ff_cold | 0 | 112 | 10.52 ns | 0.53 LSB | 18.5 ns |
| ff_low_hot | 0 | 99 | 13.01 ns | 0.55 LSB | 22.8 ns |
| tt_rc_high | 0 | 107 | 13.94 ns | 1.97 LSB | 27.5 ns |
| tt_rc_low | 0 | 107 | 13.85 ns | 1.73 LSB | 25.0 ns |

The first run at ff_low_hot failed, because the bench then chose its conversion window by process alone, and the ff window of 13 ns was shorter than the loop takes at 1.71 V. A supply below 1.8 V now gets the longest window (28 ns), and the rerun is the row above. The sign-off corners are unchanged by this, since ss already had the longest window. `make crossings` now includes the trial polarity bench.

## Ramp part 4 with the shorter idle timer and the stiffer vcm divider

`signoff sim benches/crossings.toml ramp --corner ss_hot,ff_cold,ff_low_hot,tt_rc_high,tt_rc_low --at part=4 -j 5` on the working tree before the commit that halved the idle timer's resistor and took the divider's halves from 52 to 24 um (schematic, no mismatch; the note on conversions in a row at ss under mismatch):

| Crossing | Local INL | Latency | Handover margin | Idle | Coarse step | Model error |
|---|---|---|---|---|---|---|
| ss_hot | 0.72 LSB | 38.2 ns | 23.4 ns | 16.5 ns | 50.62 mV | 1 LSB |
| ff_cold | 0.57 LSB | 18.2 ns | 38.8 ns | 33.2 ns | 49.25 mV | 1 LSB |
| ff_low_hot | 0.95 LSB | 22.3 ns | 36.0 ns | 30.4 ns | 49.30 mV | 1 LSB |
| tt_rc_high | 0.79 LSB | 27.0 ns | 31.8 ns | 24.8 ns | 50.58 mV | 1 LSB |
| tt_rc_low | 1.50 LSB | 24.4 ns | 34.3 ns | 29.1 ns | 49.30 mV | **2 LSB** |

At tt_rc_low the transistors give 941 at +659.75 mV against the model's 939, the level that missed in the rerun on 2985697. With the divider as built they gave 940. The divider now draws 18 uA at tt and more with low R, and its current through the two 10 ohm reference feeds shrinks the reference span by about 0.04 %, about 0.2 LSB at this level, which the model's characterisation, whose references carry no divider, does not see. Two more attempts, each one run of this part and of ss part 6 (scratch copies, not kept):

- The characterisation with ref_network on its reference feeds and vcm still ideal: tt_rc_low part 4 within 1 LSB, but ss part 6 then gave 959 at +709.55 mV against the transistors' 957 (2 LSB). With the divider's vcm as well, the same 959 came with the old cells too.
- Divider halves of 30 um with the characterisation as before: ss part 6 within 1 LSB, tt_rc_low part 4 still 941 against 939.

The model already lies about 1 LSB below the transistors at the top of the range at tt_rc_low and about 1 LSB above them at ss, so any shift of the reference span moves one of the two levels over 1.5 LSB. Over the 64 levels of the same cells at each corner (the ramp runs before the commit, in the note on conversions in a row at ss under mismatch), the model's codes above +500 mV lie on average 1.00 LSB below the transistors' at tt and 0.50 below at ff, and those below -500 mV 0.73 and 0.27 LSB above them, so at tt and ff the transistors' codes spread about 0.2 % wider than the model's; at ss the two ends lie 0.58 and 0.18 LSB above. The divider's drop explains only a fifth of that spread at tt, and the rest is not yet found. This miss stands in `signoff/pending` as `corner_crossings`. The other four crossings keep every row.
