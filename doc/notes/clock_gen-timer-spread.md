# Spread of the two clock_gen timers

The backend reset delay (`bdone` rising to `bdd` rising) and the amplifier idle timer (`amp` falling to `busy` low) now discharge their node through a high-resistance poly resistor (`sky130_fd_pr__res_high_po_0p35`, L = 108 um, about 104 kohm) switched by a minimum nfet. The capacitance is the gate of an nfet (W = 4 um, L = 1.5 um) with its source, drain and body at vss. The first inverter after the node has a 4 um nfet, so it trips close to the nfet threshold. The strong pfet restore and the inverter chain are unchanged. Both timers must give at least 5 ns at every condition, because the output logic reads the backend code up to 5 ns after backend done and the residue memory row is measured at 5 ns of amplifier idle.

## Why the starved nfet spread so much

The old timers discharged a 32 fF MIM capacitor through a starved nfet (W = 0.42 um, L = 7.2 um). At the three corners it gave 5.2 to 8.3 ns, but the crossings are worse. With its gate at vdd the device is mobility limited, so it is fastest cold, and ff at 0 C gave 4.1 ns of reset delay, under the 5 ns that the output logic needs. ss at 85 C gave 9.9 ns. The MIM capacitor adds about 25 % on its own (tt with high against low R and C).

A poly resistor is not much better by itself. The kit moves the MIM capacitance up and down with the resistor corner, and `res_xhigh_po` has a temperature coefficient of about -2.5e-3 /K, so ss (high R, 0 C) and ff (low R, 85 C) pull apart further. `res_high_po` has a small positive coefficient (+0.5e-3 /K) and gate capacitance follows only the transistor corners, which leaves the resistor's own corner spread (325 ohm/sq, +14 % and -15 %) as the main term. The fastest condition is now tt with low R and C, and the slowest is tt with high R and C.

## Variants on the bare timer

Each variant was simulated alone: two input inverters, the discharge path, a 1.68 um pfet restore, three inverters and 2 fF of load, with kit models and the corner settings of the sign-off header. The ratio is the longest over the shortest delay across all eight conditions. The restore (input falling to output falling) stayed under 0.4 ns at ss in every variant, and a 1 ns low pulse re-armed the timer fully in every variant.

| Variant | tt | ss | ff | ss hot | ff cold | ff low hot | tt RC high | tt RC low | Ratio |
|---|---|---|---|---|---|---|---|---|---|
| starved nfet L = 7.2 um, MIM 32 fF (as built) | 5.99 | 8.08 | 5.08 | 9.70 | 3.99 | 5.78 | 6.70 | 5.35 | 2.43 |
| same with a low-threshold inverter (nfet 2 um, pfet 0.42/1.0 um) | 9.17 | 12.47 | 8.03 | 15.09 | 6.13 | 9.21 | 10.13 | 8.30 | 2.46 |
| `res_xhigh_po` L = 23 um, MIM | 4.96 | 6.79 | 3.59 | 6.21 | 3.74 | 3.54 | 6.49 | 3.71 | 1.92 |
| `res_high_po` L = 130 um, MIM | 4.08 | 5.37 | 3.13 | 5.11 | 3.13 | 3.10 | 5.28 | 3.06 | 1.75 |
| `res_xhigh_po` L = 23 um, gate 2x2 um | 4.91 | 5.99 | 4.01 | 5.45 | 4.21 | 3.93 | 5.72 | 4.14 | 1.52 |
| `res_xhigh_po` L = 23 um, gate 2x2 um, low-threshold inverter | 8.74 | 10.83 | 7.37 | 10.26 | 7.32 | 7.40 | 10.06 | 7.48 | 1.48 |
| `res_high_po` L = 130 um, gate 2x2 um | 4.04 | 4.78 | 3.49 | 4.52 | 3.50 | 3.42 | 4.69 | 3.40 | 1.41 |
| same, low-threshold inverter | 7.29 | 8.78 | 6.43 | 8.62 | 6.16 | 6.50 | 8.35 | 6.24 | 1.43 |
| `res_high_po` L = 100 um, gate 4x1.5 um, inverter nfet 0.42 um | 4.34 | 5.08 | 3.79 | 4.80 | 3.81 | 3.71 | 4.99 | 3.69 | 1.38 |
| same, inverter nfet 1 um, pfet 0.42 um | 5.14 | 6.02 | 4.54 | 5.94 | 4.44 | 4.36 | 5.91 | 4.37 | 1.38 |
| same, inverter nfet 2 um, pfet 0.84 um | 5.28 | 5.94 | 4.81 | 6.01 | 4.65 | 4.58 | 6.08 | 4.48 | 1.36 |
| same, inverter nfet 2 um, pfet 0.42 um | 5.63 | 6.44 | 5.13 | 6.51 | 4.90 | 4.89 | 6.48 | 4.78 | 1.36 |
| same, inverter nfet 4 um, pfet 0.84 um (kept) | 5.94 | 6.54 | 5.64 | 6.73 | 5.35 | 5.34 | 6.83 | 5.03 | 1.36 |
| same, inverter nfet 4 um, pfet 1.68 um | 5.72 | 6.34 | 5.36 | 6.43 | 5.15 | 5.09 | 6.58 | 4.85 | 1.36 |
| same, inverter nfet 4 um, pfet 0.42 um | 6.28 | 7.07 | 5.94 | 7.24 | 5.58 | 5.64 | 7.22 | 5.33 | 1.36 |
| gate 2x1.5 um, inverter nfet 8 um, pfet 0.84 um | 4.70 | 5.17 | 4.48 | 5.42 | 4.15 | 4.26 | 5.44 | 3.96 | 1.37 |

Delays are in ns. The low-threshold inverter with a long, weak pfet did not help, because its output rises slowly at ss and the node has fallen to 0.38 V before the inverter output crosses half the supply (0.51 V at ff). A wide nfet with an ordinary pfet gives the best ratio of ss to the fastest condition (1.30 for the kept sizes), and beyond 4 um it changes little. The resistor was then lengthened from 100 to 104 um in the cell, after the first clock_gen run gave 4.94 ns of idle at tt with low R and C, and then to 108 um (see below).

## In clock_gen

The figures below come from a scratch copy of the `make idle` testbench (`tests/clock_gen_idle.py`) with measures added on `bdd` and on `busy` rising, run for every condition. The as-built rows agree with `make idle` (6.08, 8.21 and 5.16 ns of idle at tt, ss and ff), and `make idle` on the new cell gives 5.98, 6.57 and 5.72 ns.

| Condition | Reset delay, before | after | Idle, before | after | `bdd` falling after `bdone`, after | `busy` rising after `amp`, after |
|---|---|---|---|---|---|---|
| tt, 1.8 V, 25 C | 6.15 | 6.05 | 6.08 | 5.98 | 0.19 | 0.14 |
| ss, 1.71 V, 0 C | 8.31 | 6.66 | 8.21 | 6.57 | 0.28 | 0.22 |
| ff, 1.89 V, 85 C | 5.22 | 5.78 | 5.16 | 5.72 | 0.14 | 0.11 |
| ss, 1.71 V, 85 C | 9.94 | 6.81 | 9.85 | 6.72 | 0.26 | 0.20 |
| ff, 1.89 V, 0 C | 4.10 | 5.48 | 4.05 | 5.42 | 0.14 | 0.11 |
| ff, 1.71 V, 85 C | 5.93 | 5.49 | 5.86 | 5.42 | 0.17 | 0.13 |
| tt, high R and C | 6.85 | 6.87 | 6.78 | 6.79 | 0.19 | 0.14 |
| tt, low R and C | 5.50 | 5.19 | 5.44 | 5.12 | 0.19 | 0.15 |

Delays are in ns. Before the change, `bdd` fell 0.29 to 0.56 ns after `bdone` and `busy` rose 0.26 to 0.50 ns after `amp`, so both edges are now faster because of the wider first inverter. The bare timers draw under 0.1 uA in either state at ss.

## Margin for mismatch

With 104 um the shortest idle was 5.12 ns (tt with low R and C), only 0.12 ns over the 5 ns, which threshold mismatch in the first inverter could take. The resistor is now 108 um. The same scratch testbench on the cell as committed gave:

| Condition | Reset delay | Idle |
|---|---|---|
| tt, 1.8 V, 25 C | 6.27 | 6.20 |
| ss, 1.71 V, 0 C | 6.90 | 6.80 |
| ff, 1.89 V, 85 C | 5.99 | 5.93 |
| ss, 1.71 V, 85 C | 7.05 | 6.96 |
| ff, 1.89 V, 0 C | 5.69 | 5.62 |
| ff, 1.71 V, 85 C | 5.69 | 5.62 |
| tt, high R and C | 7.12 | 7.05 |
| tt, low R and C | 5.38 | 5.31 |

Delays are in ns. `make idle` gives 6.20, 6.80 and 5.93 ns of idle at tt, ss and ff.

## Handover wait

The timing deck of `scripts/characterise.py` was run at the three corners on the header and cell netlist of the sign-off model run, with only clock_gen replaced (the 104 um resistor). The split of the wait was read from `bdd` and `busy`, which were added to the deck's output.

| Corner | Handover wait, before | after | Reset delay, after | Idle, after | backend_ns, after |
|---|---|---|---|---|---|
| tt | 13.06 | 12.79 | 6.04 | 5.97 | 9.00 |
| ss | 17.62 | 14.36 | 6.67 | 6.58 | 11.84 |
| ff | 11.03 | 12.16 | 5.74 | 5.70 | 7.30 |

Times are in ns. The coarse and backend loop figures did not move by more than 0.03 ns. With the model's 18.3 ns of amplifier time at ss, the cycle becomes about 18.3 + 11.8 + 14.4 = 44.5 ns, against 47.7 ns before.

## Not run

Mismatch samples were not run, so the 0.12 ns of margin at tt with low R and C does not cover resistor or threshold mismatch. The ramp, the model bench and a whole `signoff run` were not run with the new cell. clock_gen is not drawn, so the resistor's extracted capacitance is not included beyond the kit model's own.

## Later change

The idle timer's resistor is now 54 um, half that of the backend reset delay, and the residue memory is measured at 3 ns of idle. The idle then gives 2.83 to 3.72 ns to `busy` low and 3.33 to 4.40 ns to `amp` rising over the corners and crossings; the backend reset delay is unchanged (the note on conversions in a row at ss under mismatch).
