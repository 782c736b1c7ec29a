# Logic bench and reset test

The output logic is checked inside the behavioural model, so its `done`, parity and raw bits arrive with the model's sequencer timing and the reset comes from the model's synchroniser, as in the converter. `benches/logic.py` writes a parameter file with ideal blocks (binary steps, gain 8, no offset or noise), compiles `benches/logic_tb.sv` and `benches/logic_reset_tb.sv` with the model and `rtl/output_logic.sv` in Icarus, and prints `failures` and `reset_unknowns`. It exits non-zero without a figure if a compile or a run fails or a testbench does not end with its count.

Each case resets the model, releases `rst_n`, converts a list of levels and checks every rising edge 1 ns after it. The expected code comes from `benches/logic_reference.sv`, which runs the trials of an ideal converter on the level and applies D = 512 + 32 (R - 16) + (B - 32) 32/W, rounded and clipped. Levels sit in the middle of an LSB, so no comparator decision is a tie. A read must be valid with the expected code two periods after its sample, and low at every edge with no sample two periods back. Outside test mode `raw` must be 0 at every edge, and in test mode it must equal the sample's R bits and B. Delays, gain and the dropped `done` are set from the testbench through hierarchical writes and `force`, and the RTL has no switch for them.

| Case | Settings | Checks |
|---|---|---|
| reset_phase | release at 0, 0.001, 0.1, 6.25, 12.5, 24.9, 25 (the rising edge), 25.1, 31.25, 37.5, 43.75 and 49.9 ns after a falling edge | first sample on the rising edge after the second falling edge after release (or one period earlier for a release at the falling edge), first valid code is that sample's, two periods later, and never one period early or late |
| latency | 3, 18, 32, 50, 60, 75 and 90 ns from sampling edge to backend done | every code two periods after its sample, the model's latency as set |
| missing_done | done held low for sample 3, sample 0, samples 4 and 5, and at 3 and 90 ns latency | `valid` low for a lost sample, so the previous code is never repeated as valid, and the next samples come out correct |
| short_reset_latency_90 | `rst_n` low for 0.1 ns at 90 ns latency | the done of a sample taken before the reset lands after the release, and no code of it comes out |
| trim_change | trim 512 to 384 at 0, 0.1, 10, 25 and 49.9 ns after a sampling edge, 384 to 700 at 90 ns latency, 512 to 576 after the first sample | low or the new weight's code while the divider runs (a read before the restart may carry the old weight), then every code with the new weight from the fourth edge on |
| gain | gain 7.5 with trim 384, gain 8.5 with trim 640 | exact codes for W = 30 and 34 |
| full_scale | +-0.85, +-0.9 and +-1.2 V, and half an LSB inside and outside both ends, at gain 8 and 8.5 | clipped to 0 and 1023, never wrapped |
| test_mode | forced 100000, 100001, 011111, 111111, 000000 and others, test mode dropped and raised between samples | `raw` shows R's bits and B, and the codes follow the forced R |
| test_mode_idle_reads | test mode dropped at a read that has no code (a lost done), and a trim change in test mode | `raw` is 0 as soon as test mode is low |

The reset test starts with `rst_n` low from time 0 and no edge on it, and every flop at X. One model instance converts and one is in test mode. It counts the output bits of `code`, `valid` and `raw` that are not 0 or 1 every half period from 60 to 235 ns, after the first falling `clk` edge has reset the synchroniser, and twice a period for ten periods after the release at 237.3 ns.

## Results

`signoff sim signoff/ardent_pipe.toml logic --corner tt` gave `failures = 0` over 515 read checks in 38 cases, and `reset_unknowns = 0` over 56 checks of two instances. The run took 2.1 s of CPU. No case fails, so there is no listed miss, and the bench found no fault in `rtl/output_logic.sv`.

A done from a sample taken before a short reset can arrive after the release. It is written and then read at one of the first two edges, where the divider still holds `valid` low, so it is dropped. With `valid` taken from the written flag alone, that stale sample came out valid one period before the first sample's code.

## Faults the bench catches

Scratch copies of the RTL, each with one slip, were run through `benches/logic.py` (not kept). The one with the upper clip against 1024 is kept as `tests/faults/logic_clip_off_by_one.patch`.

| Slip | failures | reset_unknowns |
|---|---|---|
| read select not inverted | 313 | 0 |
| read parity reset to 0 | 328 | 0 |
| upper clip against 1024 | 2 | 0 |
| lower clip against -1 | 2 | 0 |
| divider remainder starting at 512 | 312 | 0 |
| divider remainder starting at 1023 | 0 | 0 |
| entry not cleared on read | 170 | 0 |
| `valid` without the written flag | 7 | 0 |
| `valid` without the divider ready | 17 | 0 |
| no restart on a trim change | 28 | 0 |
| divider ready one edge early | 8 | 0 |
| `raw` held outside test mode | 3 | 0 |
| `raw` written whatever the mode | 329 | 0 |
| no rounding | 38 | 0 |
| r0 weighted 2 | 164 | 0 |
| `raw` not reset | 0 | 180 |

A remainder starting at 1023 moves 2048/W by one part in 2048 and no code here. `tests/test_logic_divider.py` checks the quotient itself and catches it.

With the patch applied, signoff's own run of the faulty copy gave `logic_bench` 2 against at most 0. `signoff run signoff/ardent_pipe.toml --only faults` also starts a clean run of every row of the specification, ramp and residue included, so it was stopped after a minute and the clean half of the faults check has not been run.

The datasheet's section on the weight trim gave the forced codes for R = 16 and 17 as 010000 and 010001, which are R = 8 and 9, and now gives 100000 and 100001. The test_mode case converts that pair near +25 mV, and at gain 8 their backend codes are 48 and 16, 32 apart.
