# Amplifier idle after a late done

The handover request in clock_gen (node `sa`) is a NOR of four active-low conditions: coarse done (`cdoneb`), the amp latch (`al`), the delayed backend done (`bdd`) and the handed-over latch (`hov`). Backend done clears the amp latch through the 5 ns backend reset delay, and `amp` falling starts the residue amplifier's reset, which clamps its sources and far plates and resets its outputs. In normal conversion the next request then waits for the next sample's coarse done, and the amplifier rests for 26.5 ns at tt and 13.2 ns at ss (ramp part 4).

## Hazard

When the amplifier's done comes late, the ready detector forces the backend on its timeout, or the amplifier's own done timeout fires, the next sample's coarse done can already be waiting when `amp` falls. The request is then released as soon as `bdd` clears, a few gate delays after `amp` falls, and the amplifier's reset is cut short. The residue testbench measures memory with a 5 ns idle (`benches/residue.sp`), so a shorter reset is outside anything we have verified.

We showed this with a clock_gen testbench (`tests/clock_gen_idle.py`) in which backend done is held until `amp` falls and coarse done is already high, so that only the new interlock can hold the request. With the unchanged cell, `amp` rose again 0.59 ns (tt), 0.83 ns (ss) and 0.45 ns (ff) after it fell.

## Fix

A fifth input, `busy`, is added to the request gate. It is high while `amp` is high and for a fixed delay after `amp` falls. Its pfet sits at the rail end of the series stack, because `busy` settles long before coarse done in normal operation.

The timer follows the backend reset delay. An inverter of `amp` drives a starved nfet (W = 0.42 um, L = 7.2 um) that discharges a 32 fF MIM capacitor, a 1.68 um pfet restores the node at once when `amp` rises, and two inverters square up the ramp. We first copied `bt` (starved pfet, L = 2.2 um, same capacitor), but it gave 4.9 ns at ff and 10.9 ns at ss, which cannot be fitted between 5 ns at ff and about 8 ns at ss. The long starved nfet spreads less over the corners, with an ss to ff ratio of about 1.6 against 2.2 for the pfet, both in the clock_gen testbench and in a scratch deck that compared the bare timers (not kept).

| Corner | `amp` falling to `busy` low | to request (`sa` rising) | to `amp` rising |
|---|---|---|---|
| tt, 1.8 V, 25 C | 6.08 ns | 6.30 ns | 6.60 ns |
| ss, 1.71 V, 0 C | 8.21 ns | 8.52 ns | 8.94 ns |
| ff, 1.89 V, 85 C | 5.16 ns | 5.34 ns | 5.57 ns |

The delays come from `python3 tests/clock_gen_idle.py` (one ngspice run per corner, kit models through the header of `scripts/residue_plateau.py`). The unchanged cell's figures in the hazard section come from the same script with `--cell` pointing to a copy of the previous `cells/clock_gen.spice`.

## Whole converter

Part 4 of the ramp was run at tt and ss before and after the change, with `signoff sim signoff/ardent_pipe.toml ramp --corner tt,ss --at part=4` from the worktree root after `make all`. Both parts ran at once, one ngspice thread each.

| Figure | tt before | tt after | ss before | ss after | Limit |
|---|---|---|---|---|---|
| local_inl_lsb | 1.346 | 1.285 | 0.435 | 0.388 | at most 3 |
| latency_ns | 24.672 | 24.744 | 36.415 | 36.375 | at most 90 |
| handover_margin_ns | 33.587 | 33.539 | 24.239 | 24.324 | at least 5 |
| idle_ns | 26.515 | 26.475 | 13.178 | 13.296 | |
| model_error_lsb | 1 | 1 | 1 | 1 | at most 1.5 |
| ngspice elapsed time | 389 s | 388 s | 352 s | 354 s | |

The interlock does not bind in normal conversion, and the figures moved only by the amount that a changed netlist gives through the time-step control. One code moved by 1 LSB at each corner (934 to 933 at 659.75 mV at tt, 684 to 685 at 273.85 mV at ss). Each of the two `signoff sim` runs took about 8.3 minutes of wall time and 15.5 minutes of CPU time, including the model's characterisation decks.

Note that the model's `handover_wait_ns` grew from 8.07 to 14.07 ns at tt and from 12.46 to 20.56 ns at ss. Its characterisation deck holds coarse done high while the first sample is in the backend, which is exactly the case that the interlock now stretches, so the model follows the new cell.

## Not run

The ff ramp, the other ramp parts and corners, the residue testbench, mismatch samples and a full `signoff run` were not run. The whole converter was not simulated with a late done, since the ramp has no way to force one. clock_gen is not drawn, so the timer capacitor and its wiring have no extracted parasitics.

## Later change

The backend reset delay (`bt`) now uses the same starved-nfet structure as the idle timer, which took 3 ns out of the wait at ss so that the later done on a current ratio fits the 50 ns period (the note on the conversion cycle at ss).

Both timers were then changed again: each now discharges a gate capacitance through a poly resistor, which spreads 1.33 times over the corners and crossings instead of 2.4 times, and `make idle` gives 6.20, 6.80 and 5.93 ns at tt, ss and ff (the note on the spread of the clock_gen timers). The starved nfet had given 4.05 ns of idle at ff and 0 C, under the 5 ns at which memory is measured, which the three-corner runs above did not see.

The idle timer's resistor was later halved to 54 um, because at ss the backend reset delay and this idle in series did not fit the 50 ns period in slow mismatch samples. `make idle` now gives 3.27, 3.68 and 3.09 ns from `amp` falling to `busy` low at tt, ss and ff, and the memory case runs at 3 ns (the note on conversions in a row at ss under mismatch).
