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
