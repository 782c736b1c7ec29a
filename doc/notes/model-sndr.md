# SNDR from the behavioural model

The model bench (`benches/model.py`) trims and converts as a production test would. It characterises the blocks twice, once at the corner's process with 1.80 V and 25 C and once at the corner itself. With the first set of parameters the model converts 32 DC inputs near +25 mV, spread across one output LSB, each with the coarse trials forced to R = 16 (100000) and to R = 17 (100001) in test mode, and the weight estimator (`scripts/weight_estimator.py`) turns the raw codes into a trim word. With the second set and that trim word it converts 2048 samples of a coherent tone at bin 205 (2.002 MHz) and -0.5 dBFS, and `scripts/spectrum.py` gives SNDR, SFDR and ENOB from a rectangular-window spectrum. Noise in the model comes from fixed seeds, so every run gives the same codes. The bench also prints the overrange margin that the corner's parameters leave (`scripts/model_figures.py`).

The first trim used 8 inputs. With the comparators' noise the average of B(16) - B(17) then came out 0.25 LSB high at a gain of exactly 8 in a check run with ideal steps, which is a gain error of 0.8 % and cost about 0.5 dB. 32 inputs bring the error of the average below 0.1 LSB.

## Results on the schematic

`signoff sim signoff/ardent_pipe.toml model --corner tt,ss,ff --samples 0 -j 3` on commit 7fb3c2a, 3.2 minutes of wall time and 6.8 CPU minutes for the three corners:

| Corner | Gain at 1.80 V, 25 C | Gain at the corner | Trim | SNDR | SFDR | ENOB | Overrange margin |
|---|---|---|---|---|---|---|---|
| tt | 8.341 | 8.341 | 676 | 59.10 dB | 77.05 dB | 9.53 | 21.1 mV |
| ss | 8.384 | 7.860 | 684 | 53.98 dB | 64.91 dB | 8.67 | 24.3 mV |
| ff | 7.618 | 7.355 | 512 | 57.97 dB | 72.31 dB | 9.34 | 26.5 mV |

The weight trims out the backend's own step as well as the gain, so what counts is the gain over the backend step. That ratio falls by 6.1 % at ss between 1.80 V, 25 C and 1.71 V, 0 C, and by 3.5 % at ff between 1.80 V, 25 C and 1.89 V, 85 C. The sawtooth that 6.1 % leaves on a +-25 mV residue is about 0.9 mV rms at the input, so ss misses the specification's 55 dB. The cause is the residue core's drift over supply and temperature, listed as `residue_drift` with its attempts in the drift note. The sndr row at ss stays in `signoff/pending` with this figure.

How much drift ss could carry follows roughly from the same table. At tt the trim and the tone see the same gain, and the 59.1 dB there is about 0.60 mV rms of error from the two quantisations, noise and the amplifier's nonlinearity. At ss the total is 1.07 mV rms, so the drift's sawtooth is about 0.89 mV rms. 55 dB allows 0.95 mV rms in all, which would leave 0.74 mV for the sawtooth, about 5.1 % of drift. That root-sum-square estimate is optimistic, because the other ss errors do not add independently of the sawtooth. With only the ss tone gain scaled in a scratch run of the model, 55 dB comes at about 4.1 % of drift (the note "Residue amplifier: gain drift over supply and temperature", section "Attempts against the model's ss row"). The drift is the residue core's, and the attempts on it are those of the drift note, so the sndr row is not given attempts of its own on the model, which reproduces what the blocks do. The model bench was not changed to reach the row.
