# Trial latches that set both polarities near balance

For a narrow band of comparator inputs at each coarse trial, a trial latch set both `dp` and `dn`. The two array halves then moved in opposite directions and cancelled, while the hold bank counted the trial as a 1, so the code was off by up to a coarse step, which neither the redundant trial nor the overrange can repair. Near such a band the losing latch node fell only part way and left `dp` or `dn` between the rails.

## What the benches showed

Both benches were added before the fix and run on the cells of f1f708b (schematic).

| Bench | tt | ss | ff |
|---|---|---|---|
| `trial_polarity`, trials with both polarities or a control between the rails | 52 | 7 | 249 |
| Ramp part 9, eight levels on coarse thresholds, local INL | 1.24 LSB | 1.47 LSB | 12.97 LSB |

At ff, -25.000 mV converted to 510 against an ideal 496. At tt, part 9's levels happened to land outside the bands, which are about 40 uV wide there, so its INL held. The trial polarity bench found the bands at tt from -100 to -85 uV for trial 1 and mostly from -35 to +40 uV for trials 2 to 6, and at ff from -575 to -475 uV and from -555 to -130 uV.

## Cause

`ready_detector` decoded `cp = !(outn & tob)` and `cn = !outp`, each from one StrongARM output against a gate's trip point. In every evaluation both outputs first fall together, to about 0.75 V at tt and 0.65 to 0.7 V at ss, and only then separate. In a scratch run at tt with -120 uV on the plates, `rdy` rose 0.64 ns after `clk`, while both outputs still sat near 0.75 V, and `cp` and `cn` both reached 1.1 to 1.7 V in every trial. The decision was therefore taken on the common-mode dip, and near balance it was a race. The cross-coupled series devices of `sar_bit` block the later polarity only once the first latch node has fallen, so both nodes discharged. The backend sequencer uses the same two cells.

## Fix

Each decision node (`fpb`, `fnb`) is precharged while the comparator clock is low and discharged by an lvt nfet from one output into the other. `fpb` falls only once `outp` stands a threshold above `outn`, and `fnb` only for the opposite sign, so the two can never fall together, whatever the common mode and however long the comparator hangs near balance. `cp` and `cn` are inverters of the two nodes and `rdy` is their NAND, so `rdy` still comes before the next bit's decided flag (see the note on the trial latch armed by its own decision). The timeout no longer forces `cp`. A narrow nfet with L = 1 um pulls `outn` down once the timeout expires, which tips an undecided comparator towards a positive decision but cannot flip one that has resolved, and an always-off twin on `outp` keeps the two output loads equal. The fix is in the shared cell, so it covers both sequencers.

With the new decoding the trial polarity bench still counted one trial at ss, trial 3 at -20 uV, with `dp` high and `dn` at 0.22 V. Its cause is in `sar_bit`. Every earlier decision on the shared `cp` and `cn` lines discharges the lower stack nodes of all six latches, so when a bit is enabled its latch node shares charge with them. In a scratch run at ss, `xn` of trial 3 fell from 1.79 to 1.10 V the moment its enable rose, and the winning side then discharged only to 0.26 V through the half-on cross-coupled device. Each latch node now has a weak keeper (a pfet with L = 1 um gated by its own output), which in the same run restored `xn` from 1.34 to 1.70 V within 1 ns, before the trial's decision, and let `xp` discharge fully.

Two decodings were tried on a scratch deck of the coarse loop (comparator, sequencer and both arrays on held plates, six conversions at each corner):

| Decoding | Coarse done at +-200 uV, tt | ss | Both polarities |
|---|---|---|---|
| Before, one output against a gate threshold | 9.3 ns | 14.1 ns | yes |
| Attempt 1, a pfet from the winning output gated by the losing one, then two inverters | 12.0 ns | 16.9 ns | none seen |
| Attempt 2 (kept), precharged nodes discharged by an lvt nfet between the outputs | 11.1 ns | 15.6 ns | none seen |

Attempt 1 is exclusive too, but it needs the two outputs a pfet threshold apart and charges its node from the winning output while the latch is still restoring it, and it adds a gate, so it cost about 0.45 ns a trial at tt. Most of what attempt 2 still adds is the comparator's own regeneration, which the old decoding never waited for.

With both changes the trial polarity bench counts no bad trial at any corner, over 107, 103 and 107 conversions at tt, ss and ff (`signoff sim` of the bench on the cells of this change, schematic). Trial 1 now flips at -2.5 uV at every corner, against -92.5, +42.5 and -525 uV with the old decoding, whose gate thresholds had added an offset of their own.

A decision now takes the comparator's regeneration time, so the conversion is slower. In the clean-clone CI run of f27b9a7 the worst latency over the 64 ramp levels was 26.2, 47.1 and 19.1 ns at tt, ss and ff, against 24.7, 46.3 and 18.3 ns in the run of 160793b, and the handover margin at ss was 14.1 ns against 14.4 ns. The same run gave no bad trial at any corner in the trial polarity bench and a local INL of 1.38, 1.47 and 1.03 LSB on part 9, and every other row held where it held before. The analog power fell from 0.596 to 0.579 mW. The old decoding's gates sat near their trip points through every common-mode dip, which is the likely share, but no run separated it.

## Checks of the fix

Scratch runs, not kept in the repository:

- A comparator with both inputs at 0 V never decides. The timeout pull fired 5.4, 8.4 and 3.8 ns after `clk` rose at tt, ss and ff, `cp` followed 0.8, 1.1 and 0.6 ns later, and `cn` stayed low.
- A comparator resolved negative (1 mV) with `clk` held high through the timeout keeps `outn` at 1.70 V under the pull at ff, and `cn` stays high.
- In test mode, `force_code` 101100 set exactly that code at +-300 uV and 0 uV at every corner.
- Inputs tied together resolved positive in about 1.5 ns at tt from the circuit's numerical imbalance alone, so no simulation here reaches the timeout through a true metastable state.

The backend loop shares the cells but has no bench of its own that steps its comparator input across balance.
