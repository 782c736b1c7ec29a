# ardent-pipe

ardent-pipe is a 10-bit, 20 MS/s two-stage SAR ADC hard block on SKY130 at 1.8 V, made for the receive channels of a wearable ultrasound patch. A 5-bit coarse SAR with one redundant trial resolves the sampled input, a floating-inverter residue amplifier multiplies the residue by 8, and a 6-bit backend SAR with one bit of overrange resolves it. Nothing waits for a clock after the sampling edge: both stages step their bits on comparator-ready, the amplifier starts when the coarse stage is done, and the backend starts when the amplifier reports done. The output logic registers each corrected code on the second rising clock edge after its sampling edge, so the beamformer sees a fixed two-period delay.

```
 vinp,vinn ─► bootstrap ─► coarse CDAC ──► residue amp ──► backend CDAC ──► backend
 (100 ohm)    switches     5 b + 1 red.    x8, reservoir   6 b, 1 b over    StrongARM
                  ▲          ▲     │         │ done   ▲        ▲               │
 clk ─► clock_gen ┘   coarse StrongARM       │        │        │               │
             ▲               │               ▼        │        │               ▼
             └── track ◄── coarse sequencer ──► handover      backend sequencer ─► done, raw
                           (ready, trial latches, hold bank)                   │
 vrefp,vrefn (10 ohm) ─► ref_network: decoupling, snubbers, vcm divider        ▼
 test_mode, force_code ─► coarse trial latches         output logic (SystemVerilog, d_cosim)
 trim, rst_n ────────────────────────────────────────► code[9:0], valid, raw[11:0]
```

## Results

Every figure below comes from one run: `.ci/run` on a clean clone of commit 69e25ef on this machine on 2026-12-23, which ran the unit tests and then both sign-off runs (57.5 minutes of wall time on 8 cores and 369 minutes of CPU time on the machine, which includes `make demo` on a second clean clone beside it for its first 5.3 minutes). Transistor figures are from the schematics, simulated in ngspice. The residue core is drawn, but the drawing still has the amplifier's old done detector, so it no longer matches the schematic, and the converter simulates the schematic, which has no wire estimates because it is the drawing's LVS reference; the rows that the specification holds on the extracted core are therefore judged on that schematic. SNDR comes from the behavioural model, whose block parameters each bench simulates at its own corner. Both runs ended in SIGNOFF OPEN, not PASS: everything still open stands in `signoff/pending` with its reason.

| Row | Limit | tt | ss | ff | Source | Status |
|---|---|---|---|---|---|---|
| Ramp local INL, nominal trim (worst of 8 parts) | at most 3 LSB | 1.73 | 1.74 | 1.21 | schematic | met |
| Local INL, eight levels exactly on coarse thresholds (ramp part 9) | at most 3 LSB (our row) | 1.38 | 1.47 | 1.33 | schematic | met |
| Coarse trials setting both polarities or leaving a control between the rails, input stepped across each trial's balance point | 0 (our row) | 0 | 0 | 0 | schematic | met |
| Latency, sampling edge to backend done | at most 90 ns (stretch 60) | 25.8 | 48.3 | 19.2 | schematic | met |
| Handover margin | at least 5 ns | 33.1 | 12.9 | 38.2 | schematic | met |
| 32 conversions in a row at +12.5 mV, mismatch seeds 1 to 3: samples lost and codes not valid | 0 (our rows, ss) | | 0, 0, 0 lost; 0, 0, 0 not valid | | schematic | met |
| Same run: largest code distance from the median; latency growth, first to last | at most 3 LSB; at most 1 ns (our rows, ss) | | 0, 1, 1 LSB; 0.44, 0.37, 0.61 ns | | schematic | met |
| Model against transistors, same trim (worst of 8 parts) | at most 1.5 LSB | 1 | 1 | 1 | model, schematic | met |
| Residue gain | 7.04 to 8.96 | 8.30 | 8.55 | 7.17 | schematic | met |
| Residue gain, 8 fixed-seed mismatch samples | 7.04 to 8.96 | 8.21 to 8.45 | 8.34 to 8.78 | 7.13 to 7.24 | schematic | met |
| Residue INL over +-50 mV, share of 800 mV | at most 0.4 % (ss, ff) | 0.06 | 0.10 | 0.30 | schematic | met |
| Residue memory after a 3 ns idle | at most 0.5 % (our row) | 0.019 | 0.040 | 0.001 | schematic | met |
| Amplifier done spread over five handovers | at most 0.3 ns (our row, ss) | | 0.26 | | schematic | met |
| Amplifier done shift with 60 fF on its most sensitive node | at most 0.5 ns (our row, ss) | | 10.1 | | schematic | open |
| Overrange left at 3 sigma, high and low end | at least 0 mV (our rows) | 12.4, 15.7 | 10.5, 14.7 | 19.8, 23.3 | schematic | met |
| Coarse step | 49 to 51 mV (our row) | 50.00 | 50.74 | 49.17 | schematic | met |
| SNDR, 2 MHz, -0.5 dBFS, after trim | at least 55 dB (stretch 58 at tt) | 58.78 | 57.47 | 56.60 | model | met |
| SNDR, 8 fixed-seed mismatch samples | at least 55 dB (our row) | 58.26 to 58.88 | 56.62 to 58.19 | 55.57 to 57.21 | model | met |
| Input-referred noise, estimate from .noise and kT/C | at most 350 uV | 98.5 (25 C), 108.7 (85 C) | | | schematic | met |
| Power at 20 MS/s, with logic and references | at most 1.6 mW | 0.709 | | | schematic | met |
| Output logic bench and reset test | 0 failures, 0 unknown bits | 0, 0 | | | Icarus | met |
| Output logic in the stock flow, slow and fast, 5 % derate | setup and hold slack at least 0, no route violation | 0.070 ns, 0.275 ns, 0 | | | OpenROAD | met |
| Drawn residue core: DRC | zero errors | pass | | | layout | met |
| Drawn residue core: LVS against the schematic | match | fails: the drawing has the old detector | | | layout | open |
| Drawn residue core: gain, extracted | 7.04 to 8.96 (our row) | no figure | no figure | no figure | extracted | open |

Each comparator decision is taken from the difference of the comparator's two outputs, so every trial sets exactly one polarity, even when the comparator is slow near balance (the note on trial latches that set both polarities near balance). Ramp part 9 places its eight levels exactly on coarse thresholds, and the trial polarity bench steps the coarse comparator's input across every trial's balance point in 5 uV steps. The amplifier's done fires when its loop current has fallen to a fixed fraction of its own early value (the note on done on a current ratio), and it spreads 0.26 ns over five handovers at ss. Over supply and temperature the single-handover gain drifts by 2.27 % at tt, 2.40 % at ss and 2.94 % at ff (`make drift` on the cells of 160793b). Power is 0.595 mW for the analog part and 0.114 mW for the output logic as kit cells in its own transient. At ss the amplifier's idle timer is half the backend reset delay and the vcm divider is stiff enough that 32 conversions in a row fit the period in every mismatch sample tried (the note on conversions in a row at ss under mismatch).

What is open: 60 fF on the detector's replica drain moves its done by 10.1 ns at ss, and six attempts have not met the row; the drawn core, which still has the old detector, no longer matches the schematic, so its LVS, its planted layout fault and its gain row are open until it is redrawn; at tt with low R and C, a crossing run outside CI, the model differs from the transistors by 2 LSB at one level of ramp part 4 since the stiffer vcm divider (the note on the corner crossings); and CI takes longer than the specification's aim. The three planted faults of the converter (two in cells, one in the logic) were each caught. All of these are listed in `signoff/pending`.

## Getting started

The project needs the tools of this machine kind: ngspice 45 with XSPICE and `vlnggen`, Verilator, Icarus Verilog, Yosys with `read_slang`, OpenROAD-flow-scripts with the sky130hd platform (`FLOW_HOME`), Magic, KLayout, the SKY130 PDK under `PDK_ROOT` (sky130A), Python 3 with NumPy, and `signoff`, the project's sign-off tool. It runs twice: `signoff run signoff/residue_core.toml` checks the drawn residue core (DRC, LVS, extraction and its gain on the extracted netlist), and `signoff run signoff/ardent_pipe.toml` the whole converter, its model and its output logic. Only a last line of SIGNOFF PASS means a design is signed off. SIGNOFF OPEN means that everything that failed is listed in `signoff/pending`.

Two commands do all of the set-up and the work on a fresh machine:

```
make demo    # the whole converter at tt on one part of the ramp: codes, latency and the model beside it
make test    # unit tests, then the whole sign-off run
```

`make demo` converts eight DC levels (part 4 of the ramp, -703 mV to +660 mV, taken in an order that steps by at least 0.5 V) on the transistor-level converter with the output logic in d_cosim, characterises the blocks for the behavioural model, runs the model on the same levels, and prints the codes of both, the latency and the figures of that part. On a fresh clone of 69e25ef with an empty HOME it took 5.3 minutes beside a CI run, including the builds of the cosim library, the synthesised logic and the layout, and printed a local INL of 1.35 LSB with the model within 1 LSB of every code. `make test` is what CI runs (`.ci/run`), and took 57.5 minutes on 8 cores on a clean clone of 69e25ef, almost all of it in the two sign-off runs. That is more than the 30 minutes that the specification aims at, and `signoff/pending` says so. It prints `signoff/pending` before the sign-off run. `make flow` runs the output logic through the stock flow alone, and `make plots` redraws the datasheet's plots from the last sign-off run. `make drift`, `make crossings`, `make plateau` and `make idle` run the longer sweeps outside CI, whose results are kept in the notes under `doc/notes/`.

## Ports

| Port | Direction | Description |
|---|---|---|
| vinp, vinn | in | 1.6 Vpp differential full scale, common mode 0.9 V, 100 ohm per side |
| vrefp, vrefn | in | 1.35 V and 0.45 V through 10 ohm, shared by both stages |
| clk | in | 20 MHz, 100 ps edges, the rising edge samples |
| rst_n | in | may be released at any time; holds the converter idle with tracking on and resets the output logic through one synchroniser in clock_gen, which releases both on the same falling `clk` edge |
| test_mode, force5..force0 | in | forced coarse trials, raw codes on `raw` |
| trim9..trim0 | in | weight trim, W = 24 + trim/64 backend LSB per coarse step |
| code9..code0, valid | out | registered on the second rising `clk` after sampling |
| raw11..raw0 | out | test mode: coarse trial bits 11:6 (trial 1 first), backend code 5:0, registered with `code` |
| vdd, vss | supply | 1.71 to 1.89 V, 0 to 85 C |

The corrected code is D = 512 + 32 (R - 16) + (B - 32) 32/W, rounded and clipped to 0..1023, where R is the sum of the coarse trial bits weighted 16, 8, 4, 2, 1, 1 and B is the backend code. At trim 512 the weight is 32, the value for a residue gain of exactly 8.

## Layout of the repository

| Folder | Contents |
|---|---|
| `cells/` | one SPICE subcircuit per block, with the reason for each size beside the device |
| `layout/` | the Magic script that draws the residue core from the kit's generators |
| `rtl/` | the output logic and its single-vector wrapper for d_cosim |
| `model/` | the behavioural model of the converter in real-number SystemVerilog, and its list-driven testbench |
| `benches/` | the benches that `signoff` runs: ramp, sequence, residue, overrange, trial polarity, noise, power, model, and the output logic's bench and reset test |
| `flow/` | the script and settings that take the output logic through the kit's stock OpenROAD flow |
| `scripts/` | deck writers, the characterisation of the model, the figure code of the benches, the weight estimator, the cosim build and synthesis |
| `tests/` | unit tests of the figure code, the cosim smoke deck, the ramp levels (`tests/cases/`) and the planted faults (`tests/faults/`) |
| `signoff/` | the converter's configuration, the drawn residue core's, the locked limits (an unchanged copy) and the pending list |
| `doc/` | the datasheet (`doc/datasheet.md`), the design review, and a note for every design failure met (`doc/notes/`) |
