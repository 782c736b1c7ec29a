# Overrange margin per mismatch sample

The backend resolves +-400 mV at the amplifier output, so at a residue gain G it covers +-400/G mV at the coarse top plates. A correct coarse conversion leaves at most +-25 mV there (half a coarse step), and the rest is the overrange. The overrange bench (`benches/overrange.sp`, figures from `scripts/overrange_figures.py`) measures in one mismatch sample what eats into it: the coarse comparator's trip point, and the residue amplifier's offset and gain.

## How the offsets combine

The coarse loop compares the top-plate difference x = v(cinp) - v(cinn) with the comparator's trip point Vc, so the whole loop behaves as an ideal one on x - Vc. The residue it hands over therefore lies in Vc +- 25 mV rather than +-25 mV. The amplifier's output is G (x - Va), where Va is the input that gives zero output. The amplifier output then spans G (Vc - Va) +- 25 G mV, and the margins left at the two ends of the backend, referred to the top plates, are

    overrange_high_mv = 400/G - 25 - (Vc - Va)
    overrange_low_mv  = 400/G - 25 + (Vc - Va)

Note that the amplifier's offset enters with the opposite sign to the comparator's. Va is the usual input offset (minus the line's intercept over its gain). The residue bench's `input_offset_mv` is the intercept over the gain, which is -Va, so with that figure the two offsets add. For example, Vc = +3 mV, Va = +2 mV and G = 8 leave 24 mV at the top and 26 mV at the bottom.

## The bench

The cells are instantiated by name with the residue bench's references (10 ohm) and the bootstrap switches from a 100 ohm source, so the top plates carry the same load as in the converter. Three runs share one sample:

| Run | Stimulus | Figure |
|---|---|---|
| Coarse step | sample 0 V, open the switches, raise trial 1 on both sides | `coarse_step_mv`, the plate move over 8 |
| Comparator trip | switches on, input ramp from -20 to +20 mV over 200 ns, comparator clocked every 2 ns | `offset_coarse_mv`, halfway between the highest input decided low and the lowest decided high |
| Amplifier line | five DC inputs from -30 to +30 mV, handover at 5.5 ns, output read 0.5 ns after done | `gain` and `offset_amp_mv` (Va) from a line fit |

The margins use the fixed 25 mV, not half of the measured coarse step. The ramp moves 0.4 mV for each decision, so the trip point is known to about 0.2 mV. A comparator that does not trip inside +-20 mV, decisions that run against the input or change sign more than three times, a missing done and a gain that is not positive all stop the figure code with an error. Each amplifier run lasts 34.5 ns after the handover (22.5 ns before the done on a current ratio, which comes later at ss), so a done that comes up to 32 ns late is still seen. The bench reads only the residue core's ports.

The comparator is measured with its inputs driven through the switches. In the converter the plates float while it decides, and the kickback of one decision is well below 1 uV (see the note on the comparator tail), so we expect the two trip points to agree. We have not compared them.

## Judging the margin at 3 sigma

With `statistic = "3sigma"` signoff takes the mean and the sample standard deviation (n - 1) of the figure over the samples at each corner, and holds both mean - 3 sigma and mean + 3 sigma to the row's bounds. A row with only `min = 0` therefore means "mean - 3 sigma of the margin is at least 0". We found this with a scratch configuration whose bench printed a transistor current plus 100 uA for eight samples. Its rows gave `93.491 (at least 0) ... 2 values from 93.491 to 153.75` for a mean of 123.62 and a sample deviation of 10.04, and a row with `max = 140` failed on 153.75.

Each margin is held in its own row, because the smaller of the two margins in a sample is not normally distributed and its mean - 3 sigma would read low.

## Results

Eight fixed-seed samples at each corner, schematic, with the 2.3 um coarse array and today's residue core (`signoff sim` with the overrange bench added to the configuration, `--corner tt`, `ss` or `ff`, `--samples 8 -j 2`). Offsets and margins are in mV.

| Figure | tt | ss | ff |
|---|---|---|---|
| Coarse comparator trip, mean and sigma | 0.75, 2.61 | 0.75, 2.68 | 0.88, 2.73 |
| Amplifier offset Va, mean and sigma | -3.62, 4.99 | -3.71, 5.16 | -3.59, 4.92 |
| Gain, least and greatest | 7.98, 8.44 | 5.64, 6.03 | 7.59, 7.90 |
| overrange_high_mv, mean and sigma | 19.33, 5.26 | 38.77, 5.49 | 22.55, 5.10 |
| overrange_high_mv, mean - 3 sigma | 3.56 | 22.32 | 7.26 |
| overrange_low_mv, mean and sigma | 28.07, 6.17 | 47.69, 6.59 | 31.47, 5.97 |
| overrange_low_mv, mean - 3 sigma | 9.58 | 27.94 | 13.56 |
| Smallest margin in any sample | 12.52 | 31.20 | 16.06 |

Both margins hold at 3 sigma at every corner, but only by 3.6 mV at the top end at tt. The amplifier's offset (about 5 mV sigma, 15 mV at 3 sigma) is three times the 5 mV at 3 sigma in the budget, and it sets most of the spread. The same eight draws are used at every corner, which is why the means agree so closely. The ss margins are large only because the gain at ss is 5.9. With the gain brought to 8 they would look like tt, and at the highest gain the specification allows (8.96) the reach falls from about 25 to 19.6 mV. Three sigma of Vc - Va is about 17 mV with today's amplifier, which leaves about 3 mV if the offsets average zero, and nothing with the 4.4 mV mean shift of these eight draws.

A scratch configuration holding the kit's three corners, this bench and rows of `min = 0` with `samples = 8` and `statistic = "3sigma"` on each margin (`signoff run ... -j 2 --only spec`) judged 3.558 mV for the top margin and 9.576 mV for the bottom one, both at tt, which are the mean - 3 sigma figures above.

A sample takes 45 to 54 s of one core (eight samples in 182 to 216 s of wall time with two at once).

## With the redesigned amplifier

The figures above were taken with the first cut's residue core. With the redesigned core (rail-clamped inverters, done from the loop current), the clean-clone CI run of commit bb7dfac (`.ci/run`, schematic, eight fixed-seed samples at each corner) gives these margins, mean less 3 sigma, in mV.

| Figure | tt | ss | ff |
|---|---|---|---|
| overrange_high_mv | 9.37 | 13.11 | 16.04 |
| overrange_low_mv | 12.83 | 13.26 | 20.67 |
| Amplifier offset Va, sample sigma | 3.19 | 3.26 | 3.13 |
| Coarse comparator trip, sample sigma | 2.60 | 2.68 | 2.73 |

With about 4.1 mV of sigma on Vc - Va, three sigma is 12.4 mV, so the margin holds up to a gain of about 400 / 37.4 = 10.7 if the offsets average zero, above the 8.96 that the gain row allows. The eight draws have a mean Vc - Va of about 3 mV, which the rows include.
