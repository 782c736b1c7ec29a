# The conversion cycle at ss with the done on a current ratio

The done on a current ratio comes later at ss than the fixed-current done it replaced: 22.8 ns after the handover in the residue bench at the ss corner, against 13.7 ns, and up to 28.3 ns in the fixed-seed mismatch samples (single handovers). Two failures followed from that, both found with the model bench at ss in scratch worktrees before the cell was committed.

## The characterisation window

The model's block characterisation (`scripts/characterise.py`) held each of its five handovers for 20 ns and required done at least 0.5 ns before the end. With the first cell of the new detector (the note on done on a current ratio, variant C), `signoff sim signoff/ardent_pipe.toml model --corner tt,ss,ff --samples 0` stopped at ss with "amplifier done missing after the handover at 70.5 ns". The window is now 32 ns. The overrange bench's amplifier runs were 22.5 ns long after the handover for the same reason and are now 34.5 ns; `make drift` stops at 40 ns instead of 26 ns.

## The cycle no longer fitted 50 ns

With the window fixed, the same model run at ss on variant D stopped with "28 of 2048 tone codes not valid". The behavioural model follows clock_gen's interlock: the next handover comes no earlier than the previous backend done plus `handover_wait_ns`, so the cycle from handover to handover is at least `amp_ns + backend_ns + handover_wait_ns`. The characterisation gave 18.30 + 11.77 + 20.61 = 50.7 ns at ss, over the 50 ns period, so the handovers slid later every sample until codes were lost. With the fixed-current done it had been about 13.7 + 11.8 + 20.6 = 46.1 ns.

A probe of the timing deck at ss (scratch copy, not kept) split the 20.61 ns wait: 11.26 ns from backend done to `bdd` (the backend reset delay), 0.4 ns to `amp` falling, 8.3 ns of amplifier idle from the interlock timer, and 0.6 ns of gates. The backend reset delay must give at least 5 ns everywhere, because the output logic reads `b` up to 5 ns after done (the logic flow note), but its starved pfet stretched 2.2 times from ff to ss.

Fix: the backend reset delay now uses the idle timer's structure, a starved nfet (W = 0.42 um, L = 7.2 um) discharging the same 32 fF, with a strong pfet restore and three inverters. In the timing deck it gives 5.20 ns at ff, 6.10 ns at tt and 8.34 ns at ss (5.00, 7.23 and 11.26 ns before), which cuts the wait at ss from 20.61 to 17.64 ns. A 6 um long nfet gave 4.30 ns at ff, under the 5 ns the logic needs. The same model run at ss then gave valid codes and an SNDR of 55.89 dB (scratch worktree, `signoff sim signoff/ardent_pipe.toml model --corner ss --samples 0`). `make idle` still gives 8.21 ns of amplifier idle at ss, 6.08 at tt and 5.16 at ff.

## What is left

The cycle at ss is now about 18.3 + 11.8 + 17.6 = 47.7 ns in the model, with a little over 2 ns to spare, and the samples whose done comes late use that up. The amplifier idle at ss (8.3 ns) is longer than the 5 ns at which the memory row is measured, because the timer spreads 1.6 times over the corners; a timer that spreads less, or a shorter backend, would give the rest.

## Two failures of the same run that are not mended

Both come from the whole sign-off run of the working tree before commit ca69f27 and again, with the same values, from the clean-clone CI run of ca69f27 (schematic, model). Both are listed in `signoff/pending`.

- Mismatch sample 6 at ss gives no SNDR: the characterisation stops with "the comparator does not trip inside the ramp" for the backend comparator. Its zero-residue handover leaves -60.6 mV on the backend plates (an amplifier offset of about 7 mV times a gain of 8.7), and the ramp that starts from there ran from -137.5 to +18.5 mV at the plates without a decision of each sign being found. The cause is not pinned down; a wider backend ramp, or one centred on the comparator rather than on the held output, is the next thing to try.
- Ramp part 5 at tt: the model gives 209 where the transistors give 207 at -473.05 mV, and is 1 LSB off at four of the part's seven other levels (`model_agreement`). The first handover after a long idle is slower with the new detector (7.00 ns against 6.42 ns steady at tt), so two zero-residue warm-up handovers were put before the characterisation's staircase in a scratch run of this part; the done times became steady (6.45 ns, then 6.42 ns) and the codes stayed the same, so that change was not kept. The cause is still open.
