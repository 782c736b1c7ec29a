# ardent-pipe datasheet

ardent-pipe converts a 1.6 Vpp differential input at 20 MS/s to a 10-bit code with a fixed delay of two clock periods. It is a two-stage SAR converter on SKY130 at 1.8 V. The first stage is a 5-bit coarse SAR with one redundant trial, the residue is amplified by 8 in a floating-inverter amplifier, and a 6-bit backend SAR with one bit of overrange resolves it. Both stages step their bits on comparator-ready, and the backend starts as soon as the amplifier reports done, so a conversion takes about 25 ns at the typical corner and the code waits only for the output register.

Every figure here is from the transistor-level schematic, simulated in ngspice by `signoff`, unless it says otherwise. The blocks' schematics carry estimated wire loads, except the residue core's, which is drawn and whose schematic is its LVS reference. Only the section on its layout gives figures from an extracted netlist.

## Characteristics

From `.ci/run` on a clean clone of commit c9eeb59 on 2026-12-21, which runs both sign-off runs (`signoff run signoff/residue_core.toml` and `signoff run signoff/ardent_pipe.toml`; schematic, ngspice, with the residue core's schematic, see the section on its layout). Corners are tt (1.80 V, 25 C), ss (1.71 V, 0 C, high R and C) and ff (1.89 V, 85 C, low R and C).

| Parameter | Condition | tt | ss | ff | Unit |
|---|---|---|---|---|---|
| Resolution | | 10 | | | bit |
| Sample rate | | 20 | | | MS/s |
| Full scale | differential | 1.6 | | | Vpp |
| Latency, sampling edge to backend done | worst of 64 levels | 24.9 | 36.7 | 18.2 | ns |
| Code delay | | 2 | | | clk periods |
| Handover margin, backend done to next handover | worst of 64 levels | 33.5 | 24.0 | 38.7 | ns |
| Amplifier idle before the next handover | shortest of 64 levels | 26.4 | 13.0 | 33.8 | ns |
| Local INL over each 8-level part of the ramp | nominal trim | 2.13 | 0.64 | 1.04 | LSB |
| Coarse step | trial 1 with the real top-plate load | 50.00 | 50.74 | 49.17 | mV |
| Residue gain | +-50 mV sweep | 8.39 | 7.91 | 7.43 | V/V |
| Residue gain, 8 mismatch samples | least to greatest | 8.32 to 8.51 | 7.79 to 8.17 | 7.39 to 7.51 | V/V |
| Residue INL | share of 800 mV | 0.07 | 0.17 | 0.09 | % |
| Residue memory, +-40 mV then zero, 5 ns idle | nominal (worst of 8 samples) | 0.000 (0.000) | 0.016 (0.040) | 0.000 (0.000) | % |
| Residue input offset | sample sigma of 8 mismatch samples | 3.2 | 3.2 | 3.2 | mV |
| Amplifier handover to done | nominal (8 mismatch samples) | 7.4 (6.9 to 8.7) | 13.7 (12.7 to 17.3) | 4.0 (3.9 to 4.5) | ns |
| Overrange left at 3 sigma, high and low end | 8 mismatch samples | 11.2, 15.0 | 13.1, 17.4 | 17.6, 21.5 | mV |
| Input-referred noise, estimate | 25 C / 85 C | 98.4 / 108.6 | | | uV rms |
| Power, vdd and references and logic | 20 MS/s | 0.495 | | | mW |

The noise is an estimate, because ngspice has no periodic noise analysis and its devices are silent in transient. It adds the sampled kT/C of the coarse top plates (86.9 uV at 25 C), the backend reset kT/C referred through the gain of 8, and the amplifier's and backend comparator's .noise spectra at operating points taken from a transient, each seen through its own integration window. The amplifier term holds the inverter sources at their mid-window voltages, which removes the degeneration, so it overstates that part.

![Code error along the 64-step ramp](img/ramp_code_error.png)

![Residue amplifier transfer](img/residue_transfer.png)

Both plots come from the same run and are drawn by `scripts/plot_datasheet.py` (`make plots`). The ramp plot shows the code against the ideal straight line, so full-scale error appears as a slope. At ss the slope is the 50.74 mV coarse step and at ff the 49.17 mV one. The scatter about each line is the sawtooth that a residue gain other than 8 leaves under nominal trim (8.39 at tt, 7.43 at ff).

## Operation

The rising edge of `clk` samples the input on the top plates of the coarse arrays through bootstrapped switches, and the coarse comparator fires as soon as the switches are off. Each trial switches one half of a split capacitor pair between `vrefp` and `vrefn`, so the top-plate common mode stays at the input's. The six trials move the residue by 16, 8, 4, 2, 1 and 1 units of 25 mV (differential). The last trial repeats the smallest step, which gives 25 mV of redundancy to the earlier trials.

Handover is the moment the coarse stage is done. The amplifier's reset switches release the backend top plates, its reservoir is floated across the two inverters, and it integrates the residue onto the backend arrays. Its outputs cross over to the backend, so the residue gain is +8. The amplifier reports done when the current of its floating loop, seen through two small replicas of the input pfets, falls below a reference that is weaker at the slow corner and at low supply, so a slow amplifier is given longer. A timeout stands behind it only as a guard, and no corner or mismatch sample reached it. Done switches the cascodes off, which isolates the held residue from the next tracking, and starts the backend. The backend resolves +-400 mV in 64 steps of 12.5 mV, twice the nominal residue range, so that gain error and the offsets of the coarse comparator and the amplifier fit inside. Backend done strobes the raw code into the output logic. At least 5 ns later the backend and the amplifier are reset, and only then may the next handover start.

Tracking starts at the later of `clk` falling and amplifier done. `rst_n` may be released at any time. One synchroniser in clock_gen releases it on the second falling `clk` edge after it rises, and that one signal resets both the analog control and the output logic, so the first sampling edge is the rising edge that follows and its code is read two periods later. A sample parity toggles at each sampling edge and travels with the raw code. The output logic writes each raw code into the entry of a two-entry buffer that its parity selects, and reads the entry of the matching parity on the second rising edge after sampling.

## Code

R is the coarse value, the sum of the trial bits weighted 16, 8, 4, 2, 1 and 1 (0 to 32), and B is the backend code (0 to 63). The weight W = 24 + trim/64 is the size of one coarse step in backend LSB, 32 for a residue gain of exactly 8 (trim 512). The output logic computes

D = 512 + 32 (R - 16) + (B - 32) 32/W, rounded to nearest and clipped to 0..1023.

2048/W comes from a divider that finds six quotient bits on each rising clock edge after reset, and again after any change of `trim`. Reset is released on a falling edge, so the two rising edges before the first read give all twelve bits, and the first code after reset is valid. `valid` is high only for a code that came from a written buffer entry with the divider ready.

## Weight trim

The weight is measured in test mode. With `test_mode` high the six coarse trial latches take `force_code` instead of the comparator, and `raw` shows R's bits and B for every sample. The tester applies DC inputs spread across one output LSB near +25 mV, converts each with `force_code` set to R = 16 (100000) and then to R = 17 (100001), and averages the difference B(16) - B(17) over the inputs. That average is W, and trim = 64 (W - 24), rounded. At a residue gain of exactly 8 the difference is 32 and the trim is 512. The estimator that turns raw test-mode codes into a trim word is not built yet.

## Layout of the residue core

The residue core (amplifier, reservoir and bias, reset switches, done latch and the backend StrongARM) is drawn in Magic by `layout/residue_core.tcl` from the kit's device generators (`make layout`). It covers 121,357 um2 (`residue_core.area_um2`), most of it the four 840-unit degeneration arrays and the 5.2 pF reservoir. The amplifier's input pairs and the comparator's pair are common-centroid with dummies at both ends, each input nfet sits in its own deep n-well with its body on its source, and the comparator's rows are mirrored about its tail. In the clean-clone CI run of commit c9eeb59 it has zero errors in the kit's KLayout deck and in Magic's full rules, and it matches its schematic in netgen (`signoff run signoff/residue_core.toml`). Its extraction, capacitance only, carries 4.29 pF of wiring and array parasitics.

![Drawn residue core](img/residue_core_layout.png)

The rows to the left are the transistors, with their tracks and the trunks beside them. The column to the right holds the degeneration arrays, the reservoir and the bias capacitors. The picture is drawn by `scripts/plot_layout.py` (`make plots`).

Simulated extracted, with its coarse and backend arrays as schematics, the core amplifies by 8.85 at tt and 8.08 at ff (INL 0.21 and 0.25 %), but at ss done never comes within the bench's window, because the drawn capacitances slow the settling tail below the schematic's done reference. In the converter the extracted core also slowed the backend comparator threefold. The converter's figures on this page therefore come from the core's schematic, which has no wire estimates since LVS compares it with the drawing, and `signoff/pending` lists the drawn core's rows.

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

## What is not characterised yet

The residue core is drawn and passes DRC and LVS, but the converter still simulates its schematic, so every row that the specification holds on the extracted core is judged here on the schematic (see the section on its layout). The behavioural model, and with it SNDR and the model's agreement with the transistors, is not built. Neither are the output logic's own testbench, its reset test or its trip through the OpenROAD flow. The residue gain still moved with supply and temperature by 4.8 to 6.5 % at one process (`make drift` on the schematic of bb7dfac, not rerun since), against the 3 % that a single trim at 1.80 V and 25 C needs for the SNDR budget, with done held low its gain curve has no flat plateau yet at tt and ss (`make plateau`), and at the fast corner with 1.71 V and 85 C the gain fell to 6.56 (`make crossings`, same schematic). `signoff/pending` lists each of these with its reason.
