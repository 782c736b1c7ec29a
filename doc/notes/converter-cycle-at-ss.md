# The conversion cycle at ss with the done on a current ratio

The done on a current ratio comes later at ss than the fixed-current done it replaced: 22.8 ns after the handover in the residue bench at the ss corner, against 13.7 ns, and up to 28.3 ns in the fixed-seed mismatch samples (single handovers). Two failures followed from that, both found with the model bench at ss in scratch worktrees before the cell was committed.

## The characterisation window

The model's block characterisation (`scripts/characterise.py`) held each of its five handovers for 20 ns and required done at least 0.5 ns before the end. With the first cell of the new detector (the note on done on a current ratio, variant C), `signoff sim signoff/ardent_pipe.toml model --corner tt,ss,ff --samples 0` stopped at ss with "amplifier done missing after the handover at 70.5 ns". The window is now 32 ns. The overrange bench's amplifier runs were 22.5 ns long after the handover for the same reason and are now 34.5 ns; `make drift` stops at 40 ns instead of 26 ns.

## The cycle no longer fitted 50 ns

With the window fixed, the same model run at ss on variant D stopped with "28 of 2048 tone codes not valid". The behavioural model follows clock_gen's interlock: the next handover comes no earlier than the previous backend done plus `handover_wait_ns`, so the cycle from handover to handover is at least `amp_ns + backend_ns + handover_wait_ns`. The characterisation gave 18.30 + 11.77 + 20.61 = 50.7 ns at ss, over the 50 ns period, so the handovers slid later every sample until codes were lost. With the fixed-current done it had been about 13.7 + 11.8 + 20.6 = 46.1 ns.

A probe of the timing deck at ss (scratch copy, not kept) split the 20.61 ns wait: 11.26 ns from backend done to `bdd` (the backend reset delay), 0.4 ns to `amp` falling, 8.3 ns of amplifier idle from the interlock timer, and 0.6 ns of gates. The backend reset delay must give at least 5 ns everywhere, because the output logic reads `b` up to 5 ns after done (the logic flow note), but its starved pfet stretched 2.2 times from ff to ss.

Fix: the backend reset delay now uses the idle timer's structure, a starved nfet (W = 0.42 um, L = 7.2 um) discharging the same 32 fF, with a strong pfet restore and three inverters. In the timing deck it gives 5.20 ns at ff, 6.10 ns at tt and 8.34 ns at ss (5.00, 7.23 and 11.26 ns before), which cuts the wait at ss from 20.61 to 17.64 ns. A 6 um long nfet gave 4.30 ns at ff, under the 5 ns the logic needs. The same model run at ss then gave valid codes and an SNDR of 55.89 dB (scratch worktree, `signoff sim signoff/ardent_pipe.toml model --corner ss --samples 0`). `make idle` still gives 8.21 ns of amplifier idle at ss, 6.08 at tt and 5.16 at ff.

## Two failures of the CI run of ca69f27

Both come from the whole sign-off run of the working tree before commit ca69f27 and again, with the same values, from the clean-clone CI run of ca69f27 (schematic, model).

- Mismatch sample 6 at ss gave no SNDR: the characterisation stopped with "the comparator does not trip inside the ramp" for the backend comparator. Its zero-residue handover leaves -60.6 mV on the backend plates (an amplifier offset of about 7 mV times a gain of 8.7), and the ramp that starts from there ran from -137.5 to +18.5 mV at the plates. Reading the decisions of that run's block transient showed the cause. Each decision was read 0.45 ns after the comparator's clock rose, and at ss the backend comparator had resolved only inputs beyond about 40 mV by then (-38.7 mV gave -0.21 V at its outputs in the nominal ss run, -27.6 mV an unresolved +0.04 V). So the trip was taken as the middle of an unresolved band some 80 mV wide, and in sample 6 the band ran past the end of the ramp. The converter's backend waits for its comparator's ready, so this is a fault of the characterisation, not of the circuit. A first fix gave each decision 2 ns with the clock high for 1.5 ns and widened the ramp to about 108 mV either side of the held output. Every decision then resolved to the rails, and sample 6 gave a trip of -1.23 mV, but the ramp's steps were 5.4 mV, which leaves the trip uncertain by a third of a backend step. Two ways of centring the ramp on a zero plate difference failed. Taking the sampled held difference off through the injection capacitors, open loop, centred it at tt and ss but missed by 29 mV at ff, where the plates are lighter, and ff sample 6 then found no trip. An ideal servo that drove the difference to zero before the ramp worked at ss and ff, but at tt the block transient's operating point no longer converged and ngspice ran past its 900 s limit, also with an XSPICE integrator in place of the capacitor. The ramp is now wide again, with 96 decisions 1.5 ns apart and the clock high for 1.1 ns, about 93 mV either side of the held output at ss in steps of 1.95 mV (2.5 mV at tt, 3.2 mV at ff). Scratch reruns of the block transient on the CI run's headers resolved every decision and gave trips of -0.34 mV at tt, -0.20 mV at the ss corner, -1.79 mV in ss sample 6 and -2.76 mV in ff sample 6, each transient taking 66 to 75 s with four running at once. The tt figure matters for the next failure below. With the first fix, the model bench of sample 6 at ss ran its characterisation through, and stopped on the next failure: "20 of 2048 tone codes not valid", because its cycle is 20.65 + 11.69 + 18.18 = 50.52 ns, as sample 2's is (scratch run of `benches/model.py` on sample 6's header and netlist from the CI run, 188 s).
- Ramp part 5 at tt: the model gave 209 where the transistors gave 207 at -473.05 mV, and was 1 LSB off at four of the part's seven other levels (`model_agreement`). Two zero-residue warm-up handovers before the characterisation's staircase made the done times steady (6.45 ns, then 6.42 ns) but left the codes as they were, so the first handover was not the cause. Scratch runs of this part then traced it to three terms. Both sides pick coarse code R = 7 there, and the model's backend lands 0.18 LSB above a boundary. The largest single term was the backend comparator's trip: at tt the 0.45 ns read left the decision at -2.2 mV unresolved, so the trip came out at -2.21 mV, while a block transient with 1.5 ns per decision and 1.2 mV steps gave -0.26 mV; a replay of the model on the CI run's parameters of all eight tt parts with only that trip changed put every part within 1 LSB. The second term is the input path's error, which the model takes as a straight line and a square term through +-0.75 V; the transistors' error stays within 0.4 mV up to 0.58 V and bends only near the ends, so the model adds about 1.3 mV at -473 mV where the transistors show almost none. The third is the converter deck's own tolerance: at xtrtol = 1 instead of 3 the transistors give 208. Running the block transient at the converter's tolerance was tried and not kept, because at ss part 3 it moved the input path's error and gave 3 LSB. With the backend ramp that gives every decision time (then the open-loop centred one), ramp part 5 at tt gave a model error of 1 LSB (209 against 208 at -473.05 mV; scratch run on the working tree with attempt 9, `signoff sim signoff/ardent_pipe.toml ramp --corner tt --at part=5 -j 1`, 8.1 minutes).

## Timers that spread less

The cycle at ss was then about 18.3 + 11.8 + 17.6 = 47.7 ns in the model, with a little over 2 ns to spare, and the mismatch samples whose done comes late used that up: samples 2 and 6 at ss reached 50.5 ns. Most of the wait is the two timers in series, the backend reset delay and the amplifier idle, and both had to give 5 ns at ff, so at ss they gave over 8 ns each. Both now discharge a gate capacitance through a poly resistor (the note on the spread of the clock_gen timers), 6.90 and 6.80 ns at the ss corner and at least 5.31 ns at every corner and crossing. The model bench at ss with its eight fixed-seed samples (`signoff sim signoff/ardent_pipe.toml model --corner ss --samples 8 -j 3` in the working tree, 12.6 minutes of wall time, 35.7 minutes of CPU time beside two other runs) then gave:

| Run | amp_ns | backend_ns | handover_wait_ns | Cycle | SNDR |
|---|---|---|---|---|---|
| ss, nominal | 18.30 | 11.90 | 14.82 | 45.0 ns | 56.16 dB |
| ss, sample 2 | 20.53 | 12.27 | 14.70 | 47.5 ns | 56.66 dB |

Over the eight samples SNDR ran from 55.03 dB (sample 7) to 56.94 dB (sample 8), with sample 6 at 56.03 dB. That run still had the first, wide backend ramp. With the ramp centred on zero open loop, the same run gave 54.95 dB in sample 7, because the gain there fell 5.0 % from the trim point to the ss corner in the characterisation's steady staircase. That loss came from the detector's reference losing its step over repeated handovers, and attempt 10 of the detector mends it (the note on done on a current ratio). With attempt 10 and the same ramp the eight samples at ss gave 56.70 to 58.19 dB, and the longest cycle among them was 48.0 ns (sample 3: 21.16 + 11.90 + 14.97 ns), so about 2 ns are left at ss.

## The CI run of 160793b

In the clean-clone CI run of 160793b every sample at every corner gave SNDR of at least 55 dB except ss sample 4, which gave no figure: its block transient wrote two rows with the same time, at a sub-picosecond step near a comparator edge, and the characterisation refuses a time column that does not increase. The deck now sets `numdgt=15`, and that sample rerun alone (`benches/model.py` on its header and netlist from the run) gave 56.97 dB. Every ramp part at every corner agreed with the model within 1 LSB in that run, and the longest latency at ss was 46.3 ns with a handover margin of at least 14.4 ns.

