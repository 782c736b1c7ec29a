# ardent-pipe datasheet

ardent-pipe converts a 1.6 Vpp differential input at 20 MS/s to a 10-bit code with a fixed delay of two clock periods. It is a two-stage SAR converter on SKY130 at 1.8 V. The first stage is a 5-bit coarse SAR with one redundant trial, the residue is amplified by 8 in a floating-inverter amplifier, and a 6-bit backend SAR with one bit of overrange resolves it. Both stages step their bits on comparator-ready, and the backend starts as soon as the amplifier reports done, so a conversion takes about 25 ns at the typical corner and the code waits only for the output register.

Each figure says where it comes from. Schematic figures are transistor-level simulations in ngspice by `signoff`, with estimated wire loads on every block except the residue core, which is drawn and whose schematic is its LVS reference. Model figures come from the real-number SystemVerilog model in Icarus, with block parameters that the same bench simulates at the same corner. Only the section on the layout gives figures from an extracted netlist.

## Characteristics

From `.ci/run` on a clean clone of commit 69e25ef on 2026-12-23, which runs both sign-off runs (`signoff run signoff/residue_core.toml` and `signoff run signoff/ardent_pipe.toml`). Corners are tt (1.80 V, 25 C), ss (1.71 V, 0 C, high R and C) and ff (1.89 V, 85 C, low R and C).

| Parameter | Condition | tt | ss | ff | Unit | Source |
|---|---|---|---|---|---|---|
| Resolution | | 10 | | | bit | |
| Sample rate | | 20 | | | MS/s | |
| Full scale | differential | 1.6 | | | Vpp | |
| Latency, sampling edge to backend done | worst of 64 levels | 25.8 | 48.3 | 19.2 | ns | schematic |
| Code delay | | 2 | | | clk periods | schematic |
| Handover margin, backend done to next handover | worst of 64 levels | 33.1 | 12.9 | 38.2 | ns | schematic |
| Samples lost in 32 conversions in a row at +12.5 mV | 3 mismatch samples, sequence bench | | 0 | | | schematic |
| Latency growth, first to last of those 32 conversions | 3 mismatch samples | | 0.37 to 0.61 | | ns | schematic |
| Amplifier idle before the next handover | shortest of 64 levels | 26.9 | 6.3 | 32.3 | ns | schematic |
| Local INL over each 8-level part of the ramp | nominal trim, worst part | 1.73 | 1.74 | 1.21 | LSB | schematic |
| Local INL over eight levels exactly on coarse thresholds | ramp part 9, nominal trim | 1.38 | 1.47 | 1.33 | LSB | schematic |
| Coarse trials setting both polarities or leaving a control between the rails | input stepped across each trial's balance point, 103 to 107 conversions | 0 | 0 | 0 | | schematic |
| Model against transistors on the ramp | same trim, worst code | 1 | 1 | 1 | LSB | model, schematic |
| Coarse step | trial 1 with the real top-plate load, mean of 8 parts | 50.01 | 50.83 | 49.19 | mV | schematic (ramp) |
| Residue gain | +-50 mV sweep | 8.30 | 8.55 | 7.17 | V/V | schematic |
| Residue gain, 8 mismatch samples | least to greatest | 8.21 to 8.45 | 8.34 to 8.78 | 7.13 to 7.24 | V/V | schematic |
| Residue INL | share of 800 mV | 0.06 | 0.10 | 0.30 | % | schematic |
| Residue memory, +-40 mV then zero, 3 ns idle | nominal (worst of 8 samples) | 0.019 (0.021) | 0.040 (0.213) | 0.001 (0.001) | % | schematic |
| Residue input offset | sample sigma of 8 mismatch samples | 3.25 | 3.34 | 3.14 | mV | schematic |
| Amplifier handover to done, first handover | nominal (8 mismatch samples) | 6.5 (5.8 to 8.1) | 20.4 (16.3 to 28.5) | 3.3 (3.1 to 3.9) | ns | schematic |
| Amplifier done spread over five handovers 50 ns apart | nominal | | 0.26 | | ns | schematic |
| Amplifier done shift with 60 fF on `rda` | nominal | | 10.1 | | ns | schematic |
| Overrange left at 3 sigma, high and low end | 8 mismatch samples | 12.4, 15.7 | 10.5, 14.7 | 19.8, 23.3 | mV | schematic |
| SNDR, 2 MHz, -0.5 dBFS, after trim | nominal | 58.78 | 57.47 | 56.60 | dB | model |
| SNDR, 8 mismatch samples | least to greatest | 58.26 to 58.88 | 56.62 to 58.19 | 55.57 to 57.21 | dB | model |
| SFDR | nominal | 76.8 | 72.2 | 71.3 | dB | model |
| ENOB | nominal | 9.47 | 9.25 | 9.11 | bit | model |
| Trim word found by the estimator | nominal | 660 | 776 | 490 | | model |
| Input-referred noise, estimate | 25 C / 85 C | 98.5 / 108.7 | | | uV rms | schematic |
| Power, vdd and references and logic | 20 MS/s | 0.709 | | | mW | schematic |

Power is 0.595 mW for the analog part (0.525 mW from vdd, 0.053 mW from vrefp, 0.017 mW from vrefn) and 0.114 mW for the output logic, simulated as kit cells in its own transient with the converter's clock and `done`. The done on a current ratio added 0.17 mW, because its auto-zeroed inverter stages idle at their thresholds, and its copies of the reference pair and wider delay chain another 0.036 mW. The amplifier's done came from its ratio threshold at every corner and in every mismatch sample. SNDR meets 55 dB at every corner, nominally and in all eight mismatch samples of each.

The noise is an estimate, because ngspice has no periodic noise analysis and its devices are silent in transient. It adds the sampled kT/C of the coarse top plates, the backend reset kT/C referred through the gain of 8, and the amplifier's and backend comparator's .noise spectra at operating points taken from a transient, each seen through its own integration window. The amplifier term holds the inverter sources at their mid-window voltages, which removes the degeneration, so it overstates that part.

![Code error along the 64-step ramp](img/ramp_code_error.png)

![Residue amplifier transfer](img/residue_transfer.png)

The ramp plot shows each code against the ideal straight line, so a full-scale error appears as a slope, and the scatter about the line is the sawtooth that a residue gain other than 8 leaves under nominal trim. Both plots come from the same run and are drawn by `scripts/plot_datasheet.py` (`make plots`).

## Dynamic performance

SNDR comes from the behavioural model, trimmed as a production test would trim a part, in the same CI run of commit 69e25ef. The model bench characterises the blocks at the corner's process with 1.80 V and 25 C, finds the trim word with the weight estimator from forced-code conversions, then characterises them again at the corner and converts a coherent 2.002 MHz tone at -0.5 dBFS (2048 samples, fixed seeds for the noise). The sawtooth that the gain drift between the two conditions leaves is what separates the corners.

| Corner | Gain at 1.80 V, 25 C | Gain at the corner | Trim | SNDR | SFDR | ENOB | Overrange margin |
|---|---|---|---|---|---|---|---|
| tt | 8.259 | 8.259 | 660 | 58.78 dB | 76.8 dB | 9.47 | 21.4 mV |
| ss | 8.725 | 8.499 | 776 | 57.47 dB | 72.2 dB | 9.25 | 20.4 mV |
| ff | 7.519 | 7.270 | 490 | 56.60 dB | 71.3 dB | 9.11 | 26.8 mV |

The gains are the model's amplifier gains from the two characterisations of each corner's run. The weight trims the backend's own step as well as the gain, so what sets the sawtooth is the ratio of the two. At ss that ratio falls by about 2.6 % from the trim condition to 1.71 V and 0 C and at ff by about 3.3 %, which costs about 1.3 and 2.2 dB against tt. With the first detector in the cell it fell by 3.6 % at ss, because its reference lost its step over repeated handovers, and with the fixed-current done by about 6 %. The overrange margin is the backend range left at the input after half a coarse step and the three offsets of that run's parameters.

![Output spectrum of the model at the worst corner](img/model_spectrum.png)

The spectrum is the model's tone at ff, the corner with the lowest SNDR in the run, drawn by `scripts/plot_datasheet.py`. The skirts around the tone and its third harmonic are the sawtooth of the residual gain error, which follows the input through the coarse codes.

The figures of merit below use the tt SNDR of the model and the tt power of the schematic from the same run. The Walden figure is P / (2^ENOB f_s) and the Schreier figure SNDR + 10 log10(f_s / 2 / P).

| Figure of merit | tt |
|---|---|
| Walden, P / (2^ENOB f_s) | 49.9 fJ/conversion-step |
| Schreier, SNDR + 10 log10(f_s / 2P) | 160.3 dB |

## Comparison

| | ardent-pipe (this block) | "A 200MS/s, 77dB-DR Two-Stage SAR ADC with Asynchronous Pipelining and Reference Snubbers", Table I | "An 11b 60MS/s 2.1mW Two-Step Time-Interleaved SAR-ADC with Reused S&H", Table I |
|---|---|---|---|
| Process | SKY130, 1.8 V | 40 nm CMOS | 65 nm CMOS |
| Architecture | two-stage SAR, asynchronous pipelining, floating-inverter residue amplifier | two-stage SAR, asynchronous pipelining, floating-inverter residue amplifier | two-channel two-step SAR sharing one op-amp |
| Resolution, sample rate | 10 bit, 20 MS/s | 200 MS/s | 11 bit, 60 MS/s |
| Latency | 25.8 ns at tt, 48.3 ns at ss (schematic) | 8 ns | not given |
| SNDR | 58.8 dB at tt, 56.6 dB at ff (model, 2 MHz) | 71.1 dB low frequency, 66.1 dB near Nyquist | 57.6 dB |
| Power | 0.71 mW (schematic, tt) | 5.8 mW | 2.1 mW |
| Walden figure of merit | 49.9 fJ/step | 9.9 fJ/step (from its low-frequency SNDR) | 57 fJ/step |
| Schreier figure of merit | 160.3 dB | 173.5 dB low frequency, 168.5 dB near Nyquist | 159.1 dB (from its SNDR and power) |
| Source | CI run of commit 69e25ef | measured silicon | measured silicon |

Both references are measured silicon in much faster processes, so their figures are anchors rather than targets. Latency is the time from the sampling edge to the finished code inside the converter, before the output register.

## Operation

The rising edge of `clk` samples the input on the top plates of the coarse arrays through bootstrapped switches, and the coarse comparator fires as soon as the switches are off. Each trial switches one half of a split capacitor pair between `vrefp` and `vrefn`, so the top-plate common mode stays at the input's. The six trials move the residue by 16, 8, 4, 2, 1 and 1 units of 25 mV (differential). The last trial repeats the smallest step, which gives 25 mV of redundancy to the earlier trials.

In both stages a ready detector reads each decision from the comparator's two outputs. A decision is taken only once one output stands a threshold above the other, so every trial sets exactly one polarity, even when the comparator is slow near balance. A comparator that has not decided when its timeout expires is tipped towards a positive decision.

Handover is the moment the coarse stage is done. The amplifier's reset switches release the backend top plates, its reservoir is floated across the two inverters, and it integrates the residue onto the backend arrays. Its outputs cross over to the backend, so the residue gain is +8. The amplifier reports done when the current of its floating loop, seen through two small cascoded replicas of the input pfets, has fallen to a fixed fraction of its own value about a nanosecond after handover. The share left unsettled depends on that ratio and not on the current itself, so the gain holds over supply and temperature. The fraction comes from MIM units and a step between two static diodes, delivered from low-impedance copies of the pair so that it holds from one handover to the next, and three auto-zeroed inverter stages compare it, storing their own offset at the start. A timeout stands behind it only as a guard, and no corner or mismatch sample reached it. Done switches the cascodes off, which isolates the held residue from the next tracking, and starts the backend. The backend resolves +-400 mV in 64 steps of 12.5 mV, twice the nominal residue range, so that gain error and the offsets of the coarse comparator and the amplifier fit inside. Backend done strobes the raw code into the output logic. At least 5 ns later the backend and the amplifier are reset. This delay comes from a poly resistor discharging a gate capacitance, 5.3 to 7.1 ns over the corners and crossings in the clock_gen testbench, so that the slow corner does not lengthen the conversion cycle much. The next handover also waits until `amp` has been low for at least 3 ns (3.3 to 4.4 ns over the corners and crossings, from the same circuit with half the resistor), so a late done cannot shorten the amplifier's reset below the idle at which its memory is measured. At ss the amplifier, the backend and these two timers follow one another in every cycle, and in eight mismatch samples of the sequence bench (seeds 1 to 3 as in CI, 4 to 8 run by hand on the same netlist before the commit; the note on conversions in a row at ss under mismatch) they left 0.65 to 6.75 ns of the 50 ns period before the handover that coarse done sets.

Tracking starts at the later of `clk` falling and amplifier done. `rst_n` may be released at any time. One synchroniser in clock_gen releases it on the second falling `clk` edge after it rises, and that one signal resets both the analog control and the output logic, so the first sampling edge is the rising edge that follows and its code is read two periods later. A sample parity toggles at each sampling edge and travels with the raw code. The output logic writes each raw code into the entry of a two-entry buffer that its parity selects, and reads the entry of the matching parity on the second rising edge after sampling.

## Code

R is the coarse value, the sum of the trial bits weighted 16, 8, 4, 2, 1 and 1 (0 to 32), and B is the backend code (0 to 63). The weight W = 24 + trim/64 is the size of one coarse step in backend LSB, 32 for a residue gain of exactly 8 (trim 512). The output logic computes

D = 512 + 32 (R - 16) + (B - 32) 32/W, rounded to nearest and clipped to 0..1023.

2048/W comes from a divider that finds six quotient bits on each rising clock edge after reset, and again after any change of `trim`. Reset is released on a falling edge, so the two rising edges before the first read give all twelve bits, and the first code after reset is valid. `valid` is high only for a code that came from a written buffer entry with the divider ready.

## Weight trim

The weight is measured in test mode. With `test_mode` high the six coarse trial latches take `force_code` instead of the comparator, and `raw` shows R's bits and B for every sample. The tester applies DC inputs spread evenly across one output LSB around +25 mV (32 of them in the model bench), converts each with `force_code` set to R = 16 (100000) and then to R = 17 (100001), and averages the difference B(16) - B(17) over the inputs. That average is W, and trim = 64 (W - 24), rounded. At a residue gain of exactly 8 the difference is 32 and the trim is 512.

`scripts/weight_estimator.py` does this arithmetic from a list of forced codes and raw words (`python3 scripts/weight_estimator.py RECORDS`, one `forced_code raw` pair of decimal numbers a line). It refuses a raw word that does not carry the forced coarse bits, a backend code at either end of its range (it may be clipped), unpaired records, fewer than two inputs, a weight that does not rise with the coarse step, and a trim outside 0 to 1023. The weight trims the backend's own step along with the amplifier's gain, because B counts backend steps.

## Behavioural model

`model/ardent_model.sv` is a real-number SystemVerilog model of the converter that drives the product's `rtl/output_logic.sv`, so codes, `valid` and the two-period delay come from the real logic. At each sampling edge it takes the input with the input path's error near full scale and its kT/C and amplifier noise, runs the six coarse trials on the measured array steps against a comparator with offset and noise, amplifies the residue by the measured cubic, and runs the six backend trials the same way. The sequencer delays place coarse done, handover, amplifier done and backend done in time, with the handover interlock.

`scripts/characterise.py` takes its 27 parameters from three short ngspice decks at the bench's own corner, through the same header and netlist as the transistor runs: one block transient (array steps, comparator offsets, a five-step amplifier staircase and two forced conversions near full scale), one timing transient of the two loops and clock_gen, and one `.noise` deck. Under a mismatch sample each instance carries its own draw. The ramp bench runs the model on its own eight levels with the same trim word and prints the largest code difference (`model_error_lsb`).

## Verification of the output logic

From the same CI run of commit 69e25ef.

| Check | Bench | Result |
|---|---|---|
| Self-checking bench around the model, failed checks | `logic` | 0 of 515 checks (`logic_bench`) |
| Reset test in Icarus, unknown output bits | `logic` | 0 (`logic_reset`) |
| Stock OpenROAD flow, worst setup slack, slow and fast, 5 % derate | `flow` | 0.070 ns at ss 100 C 1.60 V, 0.419 ns at ff -40 C 1.95 V |
| Worst hold slack | `flow` | 0.917 ns slow, 0.275 ns fast |
| Routing violations | `flow` | 0 |
| Planted clip off by one in the logic | fault | caught by `logic_bench` |

The logic bench is a self-checking SystemVerilog bench around the model (`benches/logic_tb.sv`) with 38 cases: reset released at twelve phases of `clk`, latencies from 3 to 90 ns, a missing `done` in five forms, trim changed while converting, gains of 7.5 and 8.5 with their trims, inputs beyond full scale, and test mode with `raw`. The reset test holds `rst_n` low from time zero with every flop unknown, and counts unknown output bits. The flow takes `rtl/output_logic.sv` through the kit's stock OpenROAD flow (`flow/run_flow.sh`), with the slow and fast Liberty corners, a 5 % derate, `clk` at 20 MHz, and `done` as a clock that rises 10 ns before the edge that reads its entry.

## Layout of the residue core

The drawing below is of the core with the fixed-current done detector that the schematic had until commit ca69f27; the core is yet to be redrawn with the done on a current ratio. The residue core (amplifier, reservoir and bias, reset switches, done latch and the backend StrongARM) is drawn in Magic by `layout/residue_core.tcl` from the kit's device generators (`make layout`). It covers 121,357 um2 (`residue_core.area_um2`), most of it the four 840-unit degeneration arrays and the 5.2 pF reservoir. The amplifier's input pairs and the comparator's pair are common-centroid with dummies at both ends, each input nfet sits in its own deep n-well with its body on its source, and the comparator's rows are mirrored about its tail. In the same CI run it has zero errors in the kit's KLayout deck and in Magic's full rules, and its extraction, capacitance only, carries 4.26 pF of wiring and array parasitics; but it no longer matches the schematic in netgen, so LVS cannot catch its planted layout fault and its extracted gain row has no figure (`signoff run signoff/residue_core.toml`).

In earlier CI runs (of d72c29c and 71b662d), when it still matched, the core simulated extracted in its own configuration, with its coarse and backend arrays as schematics, amplified by 8.85 at tt and 8.08 at ff (INL 0.21 and 0.25 %), but at ss done never came within the bench's window, because the drawn capacitances slowed the settling tail below the schematic's done reference. A reference four to six times wider gave the extraction its done at ss (8.53, 7.27 and 7.92 in scratch runs) but took the schematic's gain at ss to 7.11. With the extraction in the converter, the backend loop at ss took 46 ns from handover to done. The converter's figures on this page therefore come from the core's schematic, which has no wire estimates since LVS compares it with the drawing, and `signoff/pending` lists the drawn core's rows.

![Drawn residue core](img/residue_core_layout.png)

The rows to the left are the transistors, with their tracks and the trunks beside them. The column to the right holds the degeneration arrays, the reservoir and the bias capacitors. The picture is drawn by `scripts/plot_layout.py` (`make plots`).

## Pins

| Pin | Direction | Description |
|---|---|---|
| vinp, vinn | in | 1.6 Vpp differential full scale, common mode 0.9 V, 100 ohm per side |
| vrefp, vrefn | in | 1.35 V and 0.45 V, 10 ohm each |
| clk | in | 20 MHz, 100 ps edges, the rising edge samples |
| rst_n | in | active low, may be released at any time; idles the converter with tracking on and resets the output logic; one synchroniser in clock_gen releases both sides on the same falling `clk` edge |
| test_mode, force5..force0 | in | forced coarse trials (force5 is trial 1), raw codes on `raw` |
| trim9..trim0 | in | weight trim |
| code9..code0, valid | out | registered on the second rising `clk` after sampling |
| raw11..raw0 | out | test mode: trial bits 11:6, backend code 5:0 |
| vdd, vss | supply | 1.71 to 1.89 V, 0 to 85 C |

## What is not met

`signoff/pending` lists each of these with its best figure and reason.

- 60 fF on the detector's replica drain `rda` moves the amplifier's done by 10.1 ns at ss, against 0.5 ns, and ten other detector nodes by more than 0.5 ns. Six attempts are recorded in the note on done on a current ratio.
- The converter simulates the residue core's schematic, not its extraction, so the rows that the specification holds on the extracted core (gain, gain under mismatch, linearity) are judged on the schematic. The drawn core still has the fixed-current detector, so it fails LVS against the schematic, its planted layout fault cannot show, and its gain row has no figure.
- The amplifier's input offset is 3.25 to 3.34 mV sample sigma against the plan's 5 mV at 3 sigma. The overrange rows hold with it.
- At tt with low R and C, a corner crossing run outside CI, the model differs from the transistors by 2 LSB at +659.75 mV in ramp part 4 (941 against 939), since the stiffer vcm divider's current shrinks the reference span by about 0.04 % (the note on the corner crossings).
- CI took 57.5 minutes on 8 cores (clean clone of 69e25ef) against the 30 minutes that the specification aims at.

Met since the previous run: the four rows of 32 conversions in a row at ss under mismatch (no sample lost, every code valid and within 1 LSB of the median, latency growth 0.37 to 0.61 ns), after the amplifier's idle timer was halved and the vcm divider made stiffer (the note on conversions in a row at ss under mismatch). The gain drift over supply and temperature is 2.27 % at tt, 2.40 % at ss and 2.94 % at ff (`make drift` on the cells of 160793b, single handovers, against 3 %), and on the cells of 160793b every row held at the five corner crossings, with model SNDR of 58.24 and 56.67 dB at the two low-supply hot crossings (the note on corner crossings); on the cells of 69e25ef ramp part 4 keeps every row at four of them, and at tt with low R and C misses the model's agreement (above). The trial polarity bench and the threshold part hold at the five crossings too, with no bad trial and at most 2.09 LSB (cells of f27b9a7).
