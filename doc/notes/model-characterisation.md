# Characterisation of the behavioural model

`scripts/characterise.py` gives the 27 block parameters of the behavioural model at one corner from three short ngspice decks, each on one thread in its own run folder. The decks include the signoff header and netlist. When the supply or temperature is overridden, a copy of the header with its `.param vdd` and `.temp` lines replaced is written into the run folder, and the run fails if either line is not found exactly once. The ramp bench calls it after the transistor run, and the model then converts the part's own eight levels with trim 512 and the part's own reset release.

## The runs

| Deck | Circuit | Parameters |
|---|---|---|
| block, one transient | sampling switches, both coarse arrays, coarse comparator, residue core, both backend arrays, every array control on its own source | coarse steps, coarse offset, amplifier gain, offset, c2, c3 and done time, backend steps, backend offset, the input path's error near full scale |
| timing, one transient | coarse loop (switches, arrays, comparator, coarse sequencer, idle residue core), backend loop (residue core, backend arrays, backend sequencer), clock_gen alone | coarse_ns, backend_ns, handover_wait_ns |
| noise, .op, .ac and three .noise | plate capacitance fixtures, amplifier, backend and coarse comparators held at operating points from the block transient | input_noise_v, coarse_noise_v, backend_noise_v |

The block transient samples a zero input, then raises each coarse trial's two controls in turn (dp, which lowers the differential plate, then dn, which raises it again) 1.5 ns apart. Each step is the mean of the two moves, because the model has one step per trial. The coarse comparator is then clocked once a nanosecond for 40 decisions on a +-16 mV ramp with the plates tracking, and its offset is the midpoint between the highest input decided low and the lowest decided high. Five handovers follow in the same transient, at DC residues of -45, +45, -22.5, +22.5 and 0 mV, each after 3 ns of tracking and with a 5.5 ns reset between them, as in the residue bench's memory runs. A cubic through the five (input at handover, output 0.5 ns after done) points gives the offset as its zero, and the gain and c2 from the cubic expanded about that zero. The amplifier's done time is the mean over the five handovers. After the last handover the backend plates hold, the five switched backend trials are stepped in the same way as the coarse ones, and the backend comparator sees a +-96 mV ramp put onto the held plates through two 2 fF capacitors. These load each plate by about 0.5 %, equally for the amplified residue and the backend steps, so the code does not see them. The sixth backend trial switches no capacitor, so its step never reaches a decision, and it is set to half of the fifth trial's measured step.

The noise follows the noise bench, with the windows taken from the block transient: the comparators' windows are the median time from a clock rise until an integrating node falls by 0.45 V, and the amplifier's is the zero-residue handover's done time. The backend reset's kT/C is sampled once a conversion, so it goes into `input_noise_v` through the nominal gain of 8, and `backend_noise_v` holds the backend comparator alone, at the backend plates.

Every offset and step is read from the instances in the deck, both sides of each array and both comparators, so under a mismatch sample they are the sample's own. The noise fixtures are separate instances and get their own draws.

## Results and CPU time

Part 4 of the ramp was run at the three corners in one command, two at a time (`signoff sim signoff/ardent_pipe.toml ramp --corner tt,ss,ff --at part=4 -j 2`, schematic), and part 8 at ss on its own (`signoff sim signoff/ardent_pipe.toml ramp --corner ss --at part=8`). The model was never fitted to the ramp's codes.

| Part, corner | Transistor codes | Model codes | model_error_lsb | Transistor run | Characterisation (block, timing, noise) |
|---|---|---|---|---|---|
| 4, tt | 62 556 193 688 325 817 456 934 | 61 556 193 688 325 817 457 934 | 1 | 320 s | 27.1 + 38.5 + 13.6 s |
| 4, ss | 68 555 198 685 327 814 457 928 | 68 555 198 684 327 814 457 928 | 1 | 274 s | 35.4 + 37.1 + 14.0 s |
| 4, ff | 55 556 188 690 321 823 455 940 | 54 555 188 690 321 824 455 940 | 1 | 286 s | 21.3 + 39.1 + 13.5 s |
| 8, ss | 131 618 260 747 390 877 520 990 | 131 618 260 747 390 877 520 990 | 0 | 210 s | 18.8 + 32.0 + 13.4 s |

Part 8 releases rst_n at 30 ns, and the model was given the same release, so both first sample at 130 ns. The model's equations were not changed, and the differences of 1 LSB were not traced further. The times are ngspice's elapsed time for the transistor run and the characterisation's own wall time per deck, with two single-thread simulations on the machine. Alone at one corner through a scratch configuration that runs only the characterisation (`signoff sim` with a command bench of `python3 scripts/characterise.py`), it took 63.8 s of CPU at ss and 73.1 s at ff (both at once, `-j 2`) and 82.2 s at tt beside a ramp part. That is over the 60 s we aimed for at ss. The timing deck costs most: about 24 s of its 35 to 40 s go into expanding and parsing the two sequencers, two residue cores and the clock generator before the transient starts.

| Parameter | tt | ss | ff |
|---|---|---|---|
| coarse_step_1_v | 0.40001 | 0.40593 | 0.39332 |
| backend_step_1_v | 0.19276 | 0.19588 | 0.18786 |
| amp_gain | 8.341 | 7.860 | 7.355 |
| amp_c2, amp_c3 | -0.64, 17.1 | -1.12, 26.0 | -0.54, 17.8 |
| amp_offset_v, coarse_offset_v, backend_offset_v | -0.016, -0.126, +0.057 mV | -0.021, -0.149, -0.402 mV | -0.016, -0.020, +0.047 mV |
| input_noise_v, coarse_noise_v, backend_noise_v | 93, 274, 301 uV | 82, 252, 272 uV | 112, 320, 355 uV |
| coarse_ns, amp_ns, backend_ns, handover_wait_ns | 8.16, 7.22, 8.78, 8.04 | 10.45, 13.32, 11.74, 12.43 | 6.79, 3.94, 6.98, 6.27 |

The supply and temperature override was checked at the ss process with 1.80 V and 25 C in place of the corner's 1.71 V and 0 C (a scratch configuration whose bench is `python3 scripts/characterise.py --vdd 1.8 --temp 25`). The copied header then held `.param vdd=1.8` and `.temp 25`, the gain rose from 7.860 to 8.384, the amplifier's done time fell from 13.32 to 8.74 ns and coarse_ns from 10.45 to 9.63 ns, while the coarse plate stayed at 1281 to 1284 fF, as a capacitance should.

Two fixed-seed mismatch samples at tt (`--samples 2` on the same scratch configuration, 75 and 85 s of CPU) gave their own offsets: amplifier +1.09 and +1.34 mV, coarse comparator +0.69 and +3.09 mV, backend comparator -2.56 and -1.33 mV, gain 8.28 and 8.38. The ramp has no mismatch row, so the agreement was not checked under mismatch.

The sampling switches leave less than 0.1 mV of error at the staircase inputs at every corner, so the model takes the held input as the input.

## Failures met

- The first block transient started the backend comparator's ramp from the injection sources' starting level, which the reset had already taken out, so the ramp only covered 0 to +48 mV and the trip was not found. The sources now jump to the ramp's start while the plates hold.
- The timing deck's operating point did not converge with the coarse trial latches free (gmin and source stepping failed, then a pseudo-transient took 25 s). Holding the coarse loop in reset through the operating point fixed it. Starting from `uic` instead left the residue core's cascode bias at zero, which settles in microseconds, and the backend loop gave no done.
- The clock_gen fixture first cleared its behavioural amplifier done and backend done at a fixed 28 ns. At ss with 1.80 V the delayed backend done had not come by then, so amp never fell and the second handover never came. They are now cleared only by amp falling, as in the blocks.
- A `.noise` after the first one leaves its spectrum in plot noise3, not noise1, so each spectrum is written from its own plot.
- Under mismatch, five of eight samples at ss failed with no backend trip (`signoff sim signoff/ardent_pipe.toml model --corner ss --samples 8`). The backend ramp starts from the held output of the zero-residue handover, which carries the amplifier's offset times the gain, and in those samples that put the whole +-24 mV ramp on one side of the comparator's trip (sample 1 ran from -31 to +13 mV, sample 3 from +12 to +51 mV). The ramp is now +-96 mV, through 2 fF instead of 0.5 fF so that the sources swing no further, and it resolves the trip to 2.4 mV at the backend plates, 0.3 mV at the input.
- With all 24 ramp parts run once on commit 91f79d7 (`signoff sim signoff/ardent_pipe.toml ramp -j 5`, scratch clone, schematic), part 3 at tt gave model_error_lsb = 2, and every part at tt but part 8 put its first level 1 or 2 codes above the model. Those first levels are the ramp's most negative ones (-778 to -629 mV), and the transistors read them about 1.1 LSB higher than the model, while the levels near zero agreed. The steps were measured about a zero input, so the model had the array's steps right but not the path from the input to the residue near full scale. The block transient now ends with two more conversions after the amplifier has gone idle again: -0.75 V with the trials forced to R = 1 and +0.75 V with R = 31, each of which should leave a zero residue. The differences from the residue that the measured steps predict give e(v) = g v + c2 v^2, added to the held input in the model (`input_gain_error`, `input_c2`). At tt g came out at -0.28 % and c2 at -0.00025 per volt, which is +2.0 mV at -0.728 V. Part 3 at tt then agreed within 1 LSB, with the first level exact (`signoff sim signoff/ardent_pipe.toml ramp --corner tt --at part=3`, 7.5 minutes). The other parts were not rerun with it before the clean-clone CI run.
