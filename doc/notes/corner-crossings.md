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
