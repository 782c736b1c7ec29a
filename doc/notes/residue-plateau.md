# Residue amplifier: looking for a plateau

With done from a timer, the first cut picked one point on three different gain curves
(8.09 at tt, 5.69 at ss, 7.40 at ff). We rebuilt the core so that the gain is a MIM
ratio and done comes from the loop itself, and scanned the gain against time with the
done trips cut out (`scripts/residue_plateau.py`, ±20 mV into the coarse arrays, the
backend arrays as load, schematic). This note keeps every attempt, including those that
missed. The gains are read at the listed time after handover.

## Why the curve keeps rising

Each device carries the same common-mode current, and in weak inversion the
differential settling count is N = ln(I0 / I) / (1 + Cd / Cres), where I0 is the
current at handover. The current of a floating loop decays as 1/t once the devices
reach weak inversion, so the remaining error exp(-N) falls only as a power of time,
roughly 2 n UT Cd / (I0 t). There is no hard quench. A flat gain needs a large I0 per
farad of degeneration, and I0 depends exponentially on vdd - (Vtn + |Vtp|), which is
0.17 V at ss. This is why ss and 1.71 V trail the other conditions in every attempt.

## Attempts

| attempt | change | tt gain at 10 / 20 ns | ss gain at 10 / 20 ns | ff gain at 10 / 20 ns | result |
|---|---|---|---|---|---|
| A | sources idle at the rails, cascodes switched, Cd 660 units a side, input 6.4 / 19 um | 6.72 / 7.01 | 5.66 / 6.55 | not run | output common mode held (0.90 to 0.98 V), but G at 20 ns is 80 % of the ratio and still rising |
| B | as A with inputs 12.8 / 38 um | 7.03 / 7.23 | 6.45 / 7.06 | not run | faster, but 67 fF on each coarse plate while idle |
| C | as A with the nfet at 12.8 / 0.3 um | 7.16 / 7.53 | 5.82 / 6.65 | not run | less drain-induced loss, no faster |
| D | as A with the pfet at 38 um | 6.90 / 7.13 | 6.16 / 6.87 | not run | faster at ss, lower end value |
| E | as A with 1 pF kick capacitors that push nb down and pt up at handover | 5.84 / 6.53 | 4.10 / 5.90 | not run | the output common mode collapsed to 0 V (see below) |
| F | Cd 760 units, input 6.4 / 19 um | 7.54 / 7.91 | 6.39 / 7.41 | 6.40 / 6.58 | output common mode rose to 1.07 V at ff and the input pfet kept only 0.12 V across it |
| G | as F with the nfet at 12.8 um and 40 fF from each nfet source to vss | 7.86 / 8.20 | 6.89 / 7.80 | 6.77 / 6.98 | common mode within 0.88 to 0.97 V, ff still low |
| H | as G with a standard-threshold input nfet | 7.48 / 7.89 | 5.68 / 6.80 | 6.83 / 7.01 | slower at ss, ff unchanged, so ff is not set by the nfet side |
| I | as G with the cascode gates lower (string 70 : 60 : 50) | 7.79 at 10 ns | not run | 7.15 at 10 ns | ff up 5 %, kept |
| J | as I with a 15 pF reservoir | 8.61 at 12 ns | 7.72 at 12 ns | 7.92 at 12 ns | flatter at tt and ff, but tt moves toward 8.96, not kept |

The kick of attempt E failed because the kick capacitors tie the loop to fixed nodes.
While the nfet sources rise 0.4 V and the pfet sources fall 0.1 V, 1 pF of kick
capacitance on each side passes about 0.3 pC to the outputs, which is far more than
the 0.8 pF of backend plates can take. The same mechanism explains the earlier
reservoir-lift trial recorded in the note on ss headroom. Any capacitance from the
loop to a fixed node moves the output common mode, which is also why attempt G adds
a small balance capacitor on the nfet sources.

Attempts F to I also showed what sets the ff loss. At ff and 85 C the pfet sources end
near 1.39 V and the nfet sources near 0.49 V, so with a 0.2 V swing per output the
cascodes and input devices share about 0.3 V on each side. With nominal capacitors
at the ff device corner the gain is unchanged (6.80 at 10 ns), and at 25 C it is 6 %
higher (7.23), so the loss is the drain-induced threshold shift at low drain voltage,
not the capacitor corner.

## Where done falls

The design that was kept (attempt I with 835 units a side, replicas on the pfet
sources and an nfet reference 0.42/2.6) gives these curves with done held low (`make plateau`,
schematic). The output common mode falls slowly after the first nanoseconds because
the replica current leaves the loop on the pfet side.

| ns after handover | tt gain | tt output CM (V) | ss gain | ss output CM (V) | ff gain | ff output CM (V) |
|---|---|---|---|---|---|---|
| 4 | 7.362 | 0.882 | 4.894 | 0.875 | 7.246 | 0.912 |
| 6 | 7.967 | 0.875 | 5.952 | 0.871 | 7.565 | 0.900 |
| 8 | 8.276 | 0.867 | 6.590 | 0.866 | 7.709 | 0.886 |
| 10 | 8.463 | 0.858 | 7.019 | 0.862 | 7.787 | 0.872 |
| 12 | 8.588 | 0.849 | 7.329 | 0.857 | 7.831 | 0.858 |
| 14 | 8.676 | 0.840 | 7.563 | 0.852 | 7.856 | 0.845 |
| 16 | 8.742 | 0.831 | 7.748 | 0.847 | 7.869 | 0.833 |
| 20 | 8.831 | 0.813 | 8.019 | 0.837 | 7.871 | 0.812 |

The done windows span the done times of the eight mismatch samples at each corner
(8.0 to 11.9 ns at tt, 11.4 to 18.4 ns at ss, 5.2 to 7.0 ns at ff). Over them the gain
moves by ±1.85 % at tt, ±4.47 % at ss and ±1.16 % at ff.

The plateau target (±1 % over the window in which done can fall) is not met at any
corner. A larger reservoir (attempt J) or wider inputs (attempt B) flatten it a little,
at the cost of the gain spread or of the coarse plate. A real plateau needs several
times more current per farad of degeneration, which means a smaller backend plate
(a bridge, or fewer fixed units) so that the degeneration capacitors can shrink with
it, and the backend array was left as it is.

## Done from the reservoir current

A threshold on the reservoir voltage alone does not track. In the scan of the 805-unit
cut its drop from vdd at 10 ns is 0.14 V at tt, 0.07 V at ss and 0.23 V at ff, and a
fixed drop would stop ss far too late and ff too early, because the first nanoseconds
at tt and ff are spent in strong inversion, where each volt buys fewer time constants.
A fixed threshold on the loop current trips early at ss, where the current is lower all
along. The replica currents of attempt G fall to the same value at about 10 ns at tt
and about 7 ns at ss, so a resistor reference set for tt would stop ss near 6.3 in gain.

The kept design compares the current of two pfet replicas (0.84 um slices of the
input pfets, sharing their gates and sources) with an nfet reference whose gate is the
switched cascode gate. The reference is weaker at ss and at low supply, so done comes
later there. A first version with 0.42 um lvt nfet replicas on the nfet sources spread
done from 10.5 to 15.3 ns over seven tt mismatch samples, and the eighth never tripped
within 20.5 ns, because a replica in weak inversion turns a 24 mV threshold mismatch
into a 50 % current error.

The cut before the present one (805 units a side, reference 0.42/3) spread done from
9.0 to 13.4 ns over eight tt mismatch samples, with offsets of sigma 3.9 mV. At ss
one of the first six samples had no done within 20.5 ns, and the others gave gains of
7.17 to 7.79, INL up to 0.43 % and done between 13.4 and 18.2 ns
(`signoff sim signoff/ardent_pipe.toml residue --corner ss --samples 8 -j 2`, stopped
after six samples, schematic). We shortened the reference to 0.42/2.6, which moves done about
2 ns earlier at ss, and grew the degeneration capacitors to 835 units to hold the gain.

## Reference on the string tap

The reference later moved from the cascode gate to a tap of the bias string at 0.44 vdd
(2.5/2.6 nfet, switched by a 0.84 um nfet on the cascode gate), to make done follow the
supply. The attempts and their drift tables are in the note "gain drift over supply and
temperature". Done now falls earlier at tt and ff and about where it was at ss, so the
windows above and in `make plateau` describe the previous reference.

## Retired

The plateau target (a gain flat within +-1 % over the window in which done can fall, with done
held low) is retired. Once the inverters reach weak inversion the loop current falls only as
1/t, so no plateau comes within the time the latency allows, as the runs above show. Its place
is taken by the target of a done that fires on a ratio of the loop current to its own early
value, which holds the settled share instead of waiting for the curve to flatten (the note on
done on a current ratio). `make plateau` stays as a diagnostic.
