# Residue amplifier: gain drift over supply and temperature

The residue gain is trimmed once at 1.80 V and 25 C, and the SNDR budget allows 3 % of
drift after that over 1.71 to 1.89 V and 0 to 85 C. The MIM ratio of the gain does not
move with either, but the share settled when done comes does. Done comes when the
current of two pfet replicas of the input devices falls below the current of an nfet
reference, so the drift is set by how the reference follows the loop.

All figures in this note are schematic runs. The drift tables come from the functions of
`scripts/residue_drift.py` (two-point gain at ±20 mV, read 0.5 ns after done, the coarse
arrays as source and the backend arrays as load), run through a scratch wrapper on a copy
of the cell, which also printed the done time (ns after handover) and added the sign-off
corner point (1.71 V 0 C for ss, 1.89 V 85 C for ff). For the design that was kept the
table is the plain `make drift` result.

## What the loop needs

We first scanned the gain against time with done held low at every condition (the
method of the note "looking for a plateau", on the cell of commit 35bc761). At tt the
gain at 12 ns is 8.46 at 1.80 V, 7.77 at 1.71 V and 8.74 at 1.89 V. At 10 ns 1.80 V reads
8.34, and 1.71 V only reaches 3 % below that (8.12) at 20 ns. At ss (1.80 V, 25 C) the gain at 12 ns is
8.52, at 1.71 V it is 7.54 and only reaches 8.14 at 20 ns. Temperature matters less. At
fixed time 85 C is 2 % below 25 C at tt and ff and about equal at ss, and 0 C is within
0.5 % of 25 C except at ss (1.6 % lower).

So for 3 % the done time at 1.71 V must be about twice that at 1.80 V, and at 85 C it may
come at most about 10 % earlier than at 25 C. The done time scales about as the reference
current to the power -0.86 (attempts 1 and 3 below, 4 times the width gave 3.3 times
earlier done). The reference must therefore fall by about 2.2 times from 1.80 to 1.71 V,
and grow by no more than about 10 % from 25 to 85 C.

Two limits bound it. Done at the ss sign-off corner (ss, 1.71 V, 0 C) must stay below
20 ns in every mismatch sample, and the samples spread done by about +25 % over the
nominal run, so the nominal run must stay near 15 ns. At the ff sign-off corner (ff,
1.89 V, 85 C) the gain climbs from 7.10 at 4 ns to 7.40 at 6 ns, so an early done there
costs gain close to the 7.04 limit.

## Baseline

The drift table in the amplifier note was made before the coarse array of 2.6 um cells
(commit 635f0da). Rerun on commit 35bc761 with `python3 scripts/residue_drift.py` (what
`make drift` runs), schematic:

| process | 1.80 V 25 C | 1.71 V 25 C | 1.89 V 25 C | 1.80 V 0 C | 1.80 V 85 C | drift |
|---|---|---|---|---|---|---|
| tt | 8.362 | 7.786 | 8.580 | 8.371 | 8.162 | 6.89 % |
| ss | 8.581 | 7.844 | 8.901 | 8.453 | 8.574 | 8.59 % |
| ff | 7.512 | 7.099 | 7.659 | 7.561 | 7.259 | 5.51 % |

Done at tt came at 10.1, 12.1, 8.6, 10.4 and 9.7 ns in the same column order, so it was
only 20 % later at 1.71 V. The reference gate was the switched nfet cascode gate (about
0.6 vdd), and in the scan with done held low its current was 3.3, 4.0 and 4.8 uA at 1.71,
1.80 and 1.89 V, a slope of about 2 per volt.

## Attempts

Attempts 1 to 6 were run at tt only. The gains are in the column order of the table
above, and the done times follow in the same order.

| attempt | reference | tt gains | tt drift | tt done (ns) | result |
|---|---|---|---|---|---|
| 1 | 1.5/2.6 nfet, gate on a new string tap at 0.39 vdd, switched by an nfet on the cascode gate | 8.977, none, 9.032, none, 8.678 | not defined | 27.3, none, 18.6, none, 18.1 | no done within 28.5 ns at 1.71 V or at 0 C, far too weak |
| 2 | 1.5/2.6 nfet at 0.44 vdd | 8.525, 8.135, 8.645, 8.596, 8.213 | 4.58 % | 11.9, 16.5, 9.1, 13.6, 9.7 | supply halved, but 85 C now -3.7 % and done at 1.71 V 0 C 19.5 ns already at tt |
| 3 | 6/2.6 nfet at 0.39 vdd | 8.281, 7.901, 8.389, 8.403, 7.847 | 5.24 % | 8.2, 12.2, 6.1, 9.5, 6.5 | the reference grows when hot, -5.2 % at 85 C |
| 4 | 0.42/2.6 nfet mirrored from its own branch (vdd, 200 um high-po, tap, 60 um, 1/2.6 nfet diode) | 8.431, 7.826, 8.678, 8.428, 8.269 | 7.18 % | 10.6, 11.8, 9.6, 10.8, 10.3 | temperature tracked, supply slope lost |
| 5 | as 4 with 180 and 80 um and a 20/1 diode | 8.717, 8.216, 8.910, 8.711, 8.588 | 5.74 % | 16.3, 18.7, 14.4, 16.7, 15.9 | 85 C at -1.5 %, supply -5.7 % |
| 6 | as 5 with 160 and 100 um and a 0.42/4 reference | 8.752, 8.257, 8.943, 8.747, 8.625 | 5.66 % | 16.9, 19.4, 15.0, 17.3, 16.6 | same trade, done later |

Attempts 1 to 3 show the trade of a gate on a resistor tap. With less overdrive the
current falls faster with the supply, but below the zero-temperature-coefficient point it
also grows when hot, so done comes earlier at 85 C, where the loop is already 2 % behind.
The mirrored branch of attempts 4 to 6 follows the threshold with temperature, but the
gate then rides on a diode voltage that hardly moves with the supply, and the slope left
is lower than the baseline. The references of attempts 5 and 6 were also too weak, so done
came 6 ns late at tt. A steep slope from a mirror would need the reference
6 to 8 thermal voltages above its diode, which no practical branch current allows.

Attempts 7 and 8 use the tap of attempt 2 with 0.2 pF on it, which keeps the tap within a
few millivolts while sense falls, and were run at every process corner. The last column
is the sign-off corner point (ss at 1.71 V 0 C, ff at 1.89 V 85 C).

| attempt | process | gains | drift | done (ns) | sign-off corner point |
|---|---|---|---|---|---|
| 7, 2.2/2.6 | tt | 8.286, 7.854, 8.423, 8.356, 7.960 | 5.21 % | 8.7, 11.8, 6.8, 9.7, 7.4 | |
| 7, 2.2/2.6 | ss | 8.435, 7.913, 8.634, 8.399, 8.267 | 6.20 % | 10.6, 14.7, 8.1, 11.4, 9.5 | 7.888, done 16.5 ns |
| 7, 2.2/2.6 | ff | 7.488, 7.161, 7.586, 7.573, 7.146 | 4.57 % | 6.8, 9.0, 5.4, 7.7, 5.6 | 7.274, done 4.7 ns |
| 8, 2.5/2.6 | tt | 8.203, 7.757, 8.345, 8.273, 7.870 | 5.44 % | 8.0, 10.7, 6.2, 8.7, 6.9 | |
| 8, 2.5/2.6 | ss | 8.313, 7.772, 8.521, 8.267, 8.149 | 6.51 % | 9.6, 13.3, 7.4, 10.3, 8.7 | 7.734, done 14.7 ns |
| 8, 2.5/2.6 | ff | 7.441, 7.103, 7.541, 7.529, 7.087 | 4.76 % | 6.2, 8.2, 5.0, 7.0, 5.2 | 7.218, done 4.4 ns |

Attempt 7 went through the residue bench (`signoff sim signoff/ardent_pipe.toml residue
--corner tt,ss,ff --samples 0 -j 2`, schematic) with gains of 8.26, 7.83 and 7.26, INL of
0.09, 0.21 and 0.09 %, done 8.66, 16.44 and 4.65 ns, memory up to 0.014 % and no done by
the timeout. Its ss done of 16.4 ns would reach about 20.5 ns in the slowest mismatch
sample, so we widened the reference to 2.5 um (attempt 8), which brings ss back to the
baseline done time.

## What was kept

Attempt 8 is in the cell. It lowers the drift at every process corner, moves the tt gain
toward the middle of the window and raises the ss gain, and done at ss stays where it was.
The ff gain falls to 7.20 (7.58 in the amplifier note before this change), because done
at ff, 1.89 V and 85 C now comes after 4.3 ns.
The residue bench (`signoff sim signoff/ardent_pipe.toml residue --corner tt,ss,ff
--samples 8 -j 2`, run as `--corner ss,ff` and `--corner tt`, schematic) gave:

| figure | tt | ss | ff | limit |
|---|---|---|---|---|
| gain | 8.18 | 7.67 | 7.20 | 7.04 to 8.96 |
| gain, 8 mismatch samples | 8.09 to 8.31 | 7.50 to 7.94 | 7.15 to 7.30 | 7.04 to 8.96 |
| INL, share of 800 mV | 0.09 % | 0.21 % | 0.09 % | 0.4 % at ss and ff |
| INL, mismatch samples, worst | 0.25 % | 0.55 % | 0.19 % | |
| handover to done | 7.9 ns | 14.7 ns | 4.3 ns | |
| handover to done, mismatch samples | 7.5 to 9.3 ns | 13.8 to 18.4 ns | 4.2 to 4.8 ns | 20 ns at ss |
| sweep points set by the timeout | 0 | 0 | 0 | 0 |
| memory, mismatch samples, worst | 0.11 % | 0.29 % | 0.06 % | 0.5 % |
| input offset, sample sigma | 3.3 mV | 3.3 mV | 3.2 mV | |

One ss sample (0.55 %) exceeds 0.4 % of INL, as two samples did before (0.50 and 0.45 %).
The INL row holds on the corner runs, which is where it is judged.

The overrange bench (`signoff sim signoff/ardent_pipe.toml overrange --corner tt,ss,ff
--samples 8 -j 2`, schematic) holds both rows. Mean less 3 sigma is 9.37 mV for
overrange_high and 12.83 mV for overrange_low, both at tt. In that bench the lowest ff
sample gain is 7.05, which is only 0.01 above the limit, so ff has no gain margin left
for a reference that comes any earlier there.

## Where this leaves the drift

A single gate on a resistor tap cannot meet 3 %, because the overdrive that gives the
supply slope also makes the reference grow when hot. What remains to try is a reference
that carries both terms, for example a tap current through a device above its
zero-temperature-coefficient point in series with a near-threshold device, or a
temperature term from the poly resistor coefficients of the string. At ss the latency
cap leaves no room at 1.71 V, so there the drift can only fall by stopping earlier at
1.80 and 1.89 V, and at ff by stopping later at 1.71 V without stopping earlier at
1.89 V and 85 C.

## Attempts against the model's ss row

The model bench trims at 1.80 V and 25 C and converts at the corner, so its ss row sees the
drift of the gain over the backend step between (1.80 V, 25 C) and (1.71 V, 0 C) at the ss
process, and its ff row the drift between (1.80 V, 25 C) and (1.89 V, 85 C) at ff. Today's
cell gives 6.15 % at ss and 3.41 % at ff on that measure. None of the attempts below was
kept, and the cell is unchanged.

### Two screens

We screened with two scratch wrappers (not kept), both schematic, one ngspice thread a run,
two runs at once.

- Single handover: the functions of `scripts/residue_drift.py` (two-point gain at ±20 mV read
  0.5 ns after done, done in ns after handover) at the four points of the two rows and at tt,
  1.80 V, 25 C. About 35 s of wall time and 66 s of CPU time for the five points.
- Repeated handovers: only the block transient of `scripts/characterise.py`, with the ss and
  ff headers of a model bench run, at the same four points. It reads the gain from five
  handovers 26 ns apart and divides it by the first backend step, as the model does. About
  65 s of wall time for the four points.

The second screen reproduces the model bench (6.15 % against 6.1 % at ss), and the first
does not. In the repeated transient the pfet cascode bias gbp climbs by about 23 mV over five
handovers at ss, 1.71 V, 0 C, because the switched cascode gate dumps its charge on it every
cycle. gbr follows it through the string, so the reference grows and done comes earlier
with every handover (13.59 to 13.19 ns today). A reference further below its threshold,
or a tap closer to gbp, turns the same climb into a larger shift of done, which a
single-handover screen never sees.

### Tap position, reference size and resistor type

Tap fractions are of vdd at tt. XRb1 stays 70 um. The gains are at (ss, 1.80 V, 25 C),
(ss, 1.71 V, 0 C), (ff, 1.80 V, 25 C), (ff, 1.89 V, 85 C) and (tt, 1.80 V, 25 C), with done
in ns after handover in parentheses, from the single-handover screen.

| attempt | string (XRb2 / XRb4 / XRb3, um) and reference | gains (done) | ss drift | ff drift |
|---|---|---|---|---|
| today | 30 / 30 / 50 high-po, tap 0.44, 2.5/2.6 | 8.474 (9.01), 7.960 (13.71), 7.648 (5.75), 7.444 (4.07), 8.405 (7.41) | -6.06 % | -2.66 % |
| 9 | 38 / 22 / 50, tap 0.40, 7/2.6 | 8.427 (8.47), 7.995 (13.59), 7.646 (5.33), 7.397 (3.73), 8.372 (6.85) | -5.13 % | -3.26 % |
| 10 | 38 / 22 / 50, tap 0.40, 6/2.6 | 8.509 (9.05), 8.116 (14.95), 7.669 (5.61), 7.422 (3.85), 8.422 (7.29) | -4.63 % | -3.22 % |
| 11 | 41 / 19 / 50, tap 0.38, 10/2.6 | 8.614 (9.63), 8.234 (15.99), 7.734 (5.95), 7.491 (4.07), 8.503 (7.71) | -4.41 % | -3.15 % |
| 12 | 34 / 26 / 50, tap 0.42, 3.65/2.6 | 8.488 (9.03), 8.046 (14.43), 7.652 (5.67), 7.423 (3.93), 8.408 (7.33) | -5.21 % | -2.98 % |
| 13 | 30 / 30 / 50, tap 0.44, 2.15/2.6 | 8.624 (10.17), 8.143 (15.77), 7.700 (6.41), 7.506 (4.43), 8.501 (8.31) | -5.58 % | -2.51 % |
| 14 | 30 / 4.45 xhigh-po / 7.41 xhigh-po, 2.5/2.6 | 8.099 (6.59), 7.395 (8.67), 7.628 (5.39), 7.446 (4.11), 8.287 (6.25) | -8.70 % | -2.39 % |
| 15 | 45 / 2.2 xhigh-po / 6.5 xhigh-po, 12/1 | 8.391 (8.41), 8.153 (15.53), 7.659 (6.27), no operating point, 8.411 (7.63) | -2.84 % | none |
| 16 | 42 / 18 / 7.0 xhigh-po, 7.2/2.6 | 8.641 (9.77), 8.286 (16.09), 7.798 (7.11), 7.592 (4.77), 8.594 (8.69) | -4.11 % | -2.64 % |
| 17 | as 16 with 8.5/2.6 | 8.582 (9.27), 8.190 (14.81), 7.786 (6.79), 7.582 (4.65), 8.560 (8.25) | -4.58 % | -2.63 % |
| 18 | 44 / 16 / 7.0 xhigh-po, 11.3/2.6 | 8.699 (10.05), 8.333 (16.31), 7.845 (7.37), 7.646 (4.99), 8.644 (8.93) | -4.21 % | -2.55 % |

The repeated-handover screen, drift of the gain over the backend step, with done at ss,
1.71 V, 0 C for the first handover and the mean of the five:

| attempt | ss drift | ff drift | ss done at 1.71 V 0 C, first / mean (ns) | ff done at 1.89 V 85 C, mean (ns) |
|---|---|---|---|---|
| today | -6.15 % | -3.41 % | 13.59 / 13.32 | 3.94 |
| 10 | -4.77 % | -4.05 % | 14.82 / 13.70 | 3.53 |
| 13 | -5.60 % | -3.11 % | 15.65 / 15.41 | 4.32 |
| 16 | -4.44 % | -3.28 % | 15.97 / 14.43 | 4.30 |
| 17 | -4.97 % | -3.34 % | 14.70 / 13.13 | 4.13 |
| 19, as 17 with 0.8 pF on gbr (XCgbr 20 x 20) | -4.14 % | -4.15 % | 14.98 / 13.12 | 3.66 |
| 20, gbr from its own divider (100 um high-po over 80 um high-po), XRb2 60 um from gbn to gbp, 2.5/2.6 | -6.01 % | -3.23 % | 15.55 / 14.72 | 4.31 |
| 21, as 20 with 10 um xhigh-po under gbr, 4/2.6 | -7.41 % | -2.96 % | 12.79 / 11.55 | 4.70 |
| 22, as 21 with 3/2.6 | -6.31 % | -2.53 % | 15.82 / 14.77 | 5.56 |
| 23, as 21 with 8.5 um xhigh-po and 12/2.6 | -6.40 % | -3.22 % | 17.43 / 13.25 | 5.07 |
| 24, as 21 with 9.2 um xhigh-po, 5/2.6 and 0.8 pF on gbr | -5.29 % | -3.63 % | 14.01 / 13.27 | 4.37 |
| 25, gbr on the source of a 1/1 nfet diode under vdd with 300 um high-po below it, XRb2 60 um from gbn to gbp, 2.1/2.6 | -2.85 % | -5.18 % | 12.02 / 11.91 | 2.75 |
| 26, as 25 with 1.7/2.6 | -2.67 % | -4.86 % | 14.74 / 14.72 | 3.13 |
| 27, as 26 with 44.5 um xhigh-po under the diode | -3.14 % | -4.81 % | 13.69 / 13.63 | 3.11 |

Attempt 17 went through the model bench (`signoff sim signoff/ardent_pipe.toml model
--corner tt,ss,ff --samples 0 -j 3`, 3.2 minutes of wall time, 6.8 CPU minutes): SNDR
58.94 dB at tt, 54.14 dB at ss and 59.15 dB at ff. The ss gain went from 8.238 at 1.80 V,
25 C to 7.819 at the corner (4.98 % over the backend step), and the ff gain from 7.625 to
7.367 (3.34 %).

What we learned:

- With size changes alone the trade of attempts 1 to 3 stays. A lower tap, a different
  length or a weaker reference moves ss and ff together, so every gain at ss (attempts 9 to
  12) costs ff, and the one that helps both (13) spends the latency and still leaves 5.6 %.
  A DC scan of the reference alone showed the same for lengths of 0.5 to 8 um, for an lvt
  reference, for a long XMse in series and for gates taken from an nfet or pfet diode under
  vdd or from a pfet and nfet diode stack. On a log scale the current ratio at ff was 0.65
  to 0.8 of the ratio at ss for almost all of them, and the lower values came with too
  little slope at ss. The exception was a 1/1 nfet diode under vdd with 300 um of high-po
  below it and a 0.5/2.6 reference on its source, with ratios of 1.93 at ss and 1.43 at ff
  (0.54). It adds two devices and was not run in a transient.
- xhigh-po under the tap helps. It spreads ±15 % over the resistor corners against about
  ±11 % for high-po and has almost no temperature coefficient where high-po gains
  +540 ppm/K, so gbr sits higher at ss, lower at ff and falls when hot. At fixed ss latency
  the ff reference is weaker, which is why attempts 16 and 17 hold ff where it was. XRb4
  kept in high-po keeps gbr away from the short-piece problem below.
- Short xhigh-po pieces are not safe. With 2.2 um (attempt 15) the operating point at ff,
  1.89 V, 85 C came out with gbr at -149 V. The model's voltage coefficient lowers a short
  body's resistance steeply with the voltage across it, and we think the solver found a
  second, unphysical solution there. Pieces of 7 um and more converged at every point we
  ran.
- Widening XMsr does not stop done from creeping over handovers, and neither does a larger
  XCgbr (attempt 19). The climb comes from gbp.
- A divider of its own for gbr (attempts 20 to 23) ends the climb after the first handover,
  but the first handover is then 1 to 4 ns later than the others, because the reference's
  gate charge pulls the weaker tap down when it turns on. The residue bench sees only that
  first handover. With xhigh-po under that tap the process shift is large enough that ss
  is faster than ff (attempt 21), and at ss latency held ff improves to 2.53 % (attempt
  22), but the 0.40 vdd tap is too high to give ss its slope, and the lower tap of attempt
  23 needs a reference so wide that its first handover comes at 17.4 ns.
- The model's ss row needs less drift than we thought. Scaling only the ss tone gain of the
  attempt 17 run (a scratch call of the model with its trim and tone parameters, not
  kept) gave 54.14 dB at 4.97 %, 54.68 dB at 4.5 %, 55.07 dB at 4.1 %, 55.32 dB at 3.9 %,
  56.36 dB at 3 % and 58.61 dB at 0 %. So ss needs about 4 % on the repeated-handover
  measure, with gbp's climb included, and no attempt gets there with ff and the ss latency
  held on the string tap. The best of those, attempt 16, is at 4.44 % with done 16 ns after
  the first handover.

Attempt 24 lowered that tap to about 0.38 vdd with 0.8 pF on it, which brought the first
handover within 0.8 ns of the mean but left 5.3 % at ss and 3.6 % at ff.

The diode reference of the DC scan (attempts 25 to 27) is the first that meets ss. Its
gate follows vdd one for one less the diode's Vgs, so at ss it falls by 81 mV from
(1.80 V, 25 C) to (1.71 V, 0 C), against 40 mV on the string tap, and the diode's low
impedance holds it through every handover (done within 0.2 ns of the mean). Attempt 26
gives 2.67 % at ss with done at 14.7 ns. But the same gate rises by 90 mV from (1.80 V,
25 C) to (1.89 V, 85 C) at ff, because the diode's Vgs falls when hot, and both Vt of the
diode and of the reference are low at ff, so done at ff comes after 4.7 and 3.1 ns. That
gives 4.9 % at ff and a ff gain of 7.10 at 1.89 V and 85 C, too close to the 7.04 limit for
the mismatch samples. xhigh-po under the diode (attempt 27) barely moves it, because the
diode turns the resistor's process shift into a logarithm.

We stopped there. Two things are left to try on the diode. A diode run near its
zero-temperature-coefficient point holds its gate at ff. In a DC run a 0.42/0.5 nfet over
50 um of high-po sat at 678 mV at tt at both 25 and 85 C, and moved by -60 mV at ss and
+60 mV at ff. On that gate a 5.1/2.6 lvt reference (DC only, XMse in series, sense at
0.9 V) gives current ratios of 2.16 at ss and 1.40 at ff, against 1.58 and 1.35 today, but
at 1.80 V and 25 C it is 2.1 times stronger at ff than at ss, against 1.4 today, so ff
would stop far too early on its own. A divider from the diode's source to vss with xhigh-po at the bottom
cancels the diode's process shift (a 90 um high-po over 31 um xhigh-po divider put the gate
at 640 mV at both ss and ff), at the cost of part of the slope. Both add devices to the core
and so to its layout, and any xhigh-po piece would need a new resistor kind in the layout
script, in pieces of 7 um or more.
