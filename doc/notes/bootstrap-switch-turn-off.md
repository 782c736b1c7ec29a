# Bootstrap switch turn-off order

When `track` falls, the bootstrap switch must let go of the input before anything pulls on its capacitor. In the first cut it did not. `trackb` grounded the bottom of the cap (XMB) and started the gate discharge (XMD2) at the same moment, while XMIN still tied the bottom plate to the input and XMG still tied the top plate to the gate. The discharge drew the top plate down through XMG, the bottom plate followed through the cap, and XMIN refilled it from the input. The inputs dipped by up to 58 mV through the bench's 100 ohm source while the sampling switch was still closing, so the held sample depended on picoseconds of edge order. That is what the simulator's truncation tolerance then moved by up to 2 LSB (see ramp-simulator-tolerance.md).

## Fix

The switch now opens in three steps, each one gate delay apart, and each step lets go at once when `track` rises again.

| Step | Node | Driven by | What it does |
|---|---|---|---|
| 1 | `kick` | XMK1/XMK2 on `trackb` | turns XMIN off, so the cap floats, and turns XMG off through XMCP |
| 2 | gate | XMD1/XMD2 on `off` = NOR(`track`, `track` delayed) | opens the sampling switch |
| 3 | `base`, `rch` | XMB/XMB2 and XMR1 to XMR3 on `trackb` and `offl` (`off` delayed) | grounds the cap bottom and starts the recharge through XMC |

`kick` is a small copy of the gate node, charged from the cap top through XMGK while tracking, so XMIN sees the full boosted drive. The recharge device XMC used to take its gate from the gate node, so it started to conduct as soon as the gate fell 0.8 V below the cap top, while XMIN was still on. It now has its own node `rch`, which follows the gate while tracking and is pulled down only in step 3.

The extra nodes load the cap, so it grew from 12 um to 14 um on a side (295 fF to 400 fF) to keep the drive. The gate-source voltage while tracking is 1.61 V at tt for -703.4 mV and 1.49 V at ss for a 1.3 V input, against 1.58 V and 1.49 V before, so R_on stays at 116 ohm at ss and 1.3 V (operating point of XMS alone at that gate voltage). The gate now falls below the input plus 0.4 V 190 ps after `track` falls at tt and 250 ps at ss (80 ps and 100 ps before), and below 0.2 V after 210 ps and 290 ps, still within the 0.3 ns the plan allows.

## Results

The scratch deck (not kept) holds both switches with the bench's 100 ohm sources, a load of 64 MIM units of 2.6 um on each side, and `track` from a copy of clock_gen's two-inverter driver. It tracks -703.4 mV six times, 50 ns apart, each edge shifted by another 3.7 ps. Without an XSPICE device the tolerance is `trtol`. The held differential is read 3 ns after `track` falls.

| Switch | Input dip before the switch opens | trtol 1 | trtol 3 | trtol 7 | reltol 1e-4, vntol 1e-7 |
|---|---|---|---|---|---|
| first cut | 58 mV | -703.07 to -703.11 mV | -702.29 to -702.35 mV | -704.13, then -702.22 mV | -703.03 to -703.12 mV |
| new | 24 mV | -702.82 to -702.99 mV | -703.43 to -703.44 mV | -702.29 to -702.31 mV | -702.92 to -702.93 mV |

The dip that remains comes from the sampling device's own gate charge as it opens, which every MOS switch on a resistive source has.

In the whole converter (scratch deck written by `scripts/converter_deck.py` through `build/scratch/hold/hold.py`, not kept, tt, schematic), one level of -703.4 mV was converted eight times from reset and the held differential read 0.05 ns before the first `clkc` rise.

| Switch | xtrtol | Held differential over eight conversions | Backend code | ngspice time |
|---|---|---|---|---|
| first cut | 7 | -702.28 to -705.57 mV (front-sample-kickback.md) | 30, then 28 | 281 s |
| first cut | 1 | -702.62 to -702.82 mV, three conversions (same note) | not recorded | 151 s |
| new | 7 | -702.00 to -703.32 mV | 30, once 29 | 295 s |
| new | 3 | -702.59 to -703.12 mV | 30 every time | 365 s |
| new | 1 | -702.67 to -702.81 mV | 30 every time | 478 s |

At `xtrtol=1` the held sample now stays within 0.14 mV over eight conversions, and the first conversion after reset is no longer special. The looser tolerances still scatter it, by 0.53 mV at 3 and 1.3 mV at 7 (against 3.3 mV before), because the 24 mV that the sampling device itself injects into the input is resolved differently from one conversion to the next. At 3 the backend code stays at 30 and the ramp codes equal those at 1 (ramp-simulator-tolerance.md), while at 7 one conversion gave 29. The times are ngspice's elapsed times on a loaded machine.

## Attempts that missed

Every attempt below ran in the switch scratch deck above at tt.

1. XMG turned off first through `kick`, the gate discharge one gate delay later, and the cap bottom grounded last, with XMIN and XMC still on the gate node. The dip before the switch opened was still 28 mV and the held value at trtol 7 spread from -701.86 to -702.99 mV. XMC began to conduct as the gate fell, while XMIN still tied the cap to the input.
2. XMC moved onto its own late node. The dip stayed at 28 mV and the spread at trtol 3 grew to 0.77 mV (-703.01 to -703.78 mV), because the falling gate still coupled into the cap through XMIN while XMIN was on.
3. XMIN moved onto `kick` with the 12 um cap. The dip fell to 18 mV and the spread to 0.1 mV, but the drive fell to 1.41 V at ss and 1.3 V (R_on 131 ohm against 116 ohm). The 14 um cap brought it back. In the converter deck above this version held within 0.31 mV at `xtrtol=7` and within 0.34 mV at 3, less scatter than the version kept, which we did not follow further.

A delayed cap ground alone had already been tried and missed, as recorded in front-sample-kickback.md.
