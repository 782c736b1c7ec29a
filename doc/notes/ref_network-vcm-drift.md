# vcm drifts by about 16 mV after reset

The internal vcm comes from ref_network's divider, two 53 kohm halves between `vrefp` and `vrefn` with 4 pF on the midpoint. That is a 26 kohm source and a time constant of about 105 ns. The residue core's reset switches connect the backend plates and the far plates of the degeneration capacitors to vcm between amplifications, so every amplifier reset draws a little charge from it.

## What the drift looks like

We saved `xdut.xcore.vcm` in the ramp (`signoff sim signoff/ardent_pipe.toml ramp --corner tt --at part=4,8 -j 2`, schematic). vcm leaves the operating point at 900.0 mV. It steps up by 6 mV at the first falling `clk` edge (5 ns), when tracking starts during reset. Nothing drives the coarse plates in the operating point, so they sit at 27 mV, and they are also the amplifier's input gates, so their jump of 0.87 V to the input couples into the nodes that the reset switches hold at vcm. After that every amplifier reset pulls it down by about 5 mV, and it settles near 890 mV, where the divider's current makes up the charge drawn in each period.

| Part | vcm at first handover | vcm at ninth handover | Drift |
|---|---|---|---|
| 4 (reset released at 2 ns) | 906.8 mV | 890.4 mV | 16.4 mV |
| 8 (reset released at 30 ns) | 905.6 mV | 889.8 mV | 15.9 mV |

## Why we keep it

We converted one level eight times from reset in a scratch deck (not kept, tt, schematic, written by `scripts/converter_deck.py`), once with ref_network as built and once with vcm held by an ideal 0.9 V source in a scratch copy of the cells. The amplifier's output is read at its done.

| Level | Codes, vcm as built | Codes, vcm held at 0.9 V | Largest output difference between the two |
|---|---|---|---|
| +22 mV (residue 22 mV, R = 16) | 526 every time | 526 every time | 3.1 mV, 0.25 LSB at the input |
| -703.4 mV (first level of part 4) | 68 65 65 65 67 65 65 65 | 67 65 65 65 67 65 65 65 | 4.4 mV, 0.35 LSB at the input |

The drift moves the amplified residue by at most a third of an LSB and changed one code by one LSB, so we leave the divider as it is. The settled vcm is about 10 mV low, which lowers the amplifier's output common mode by about as much and its gain by about 1 %. That is part of the gain that trim corrects. A lower divider impedance would shrink the drift only in proportion to the extra current, and a larger capacitor would only slow it down. Each scratch run took about 270 s of CPU.

## Something else at -703.4 mV

The same runs show a different error. At -703.4 mV the codes vary by 3 LSB from one conversion to the next with vcm held fixed. A third scratch run of this level (as built, not kept) saved the trial bits, the references and the comparator clock as well. Every conversion took the same trial bits (R = 2) with the same reference difference at handover (899.81 mV) and the same 25 ns of tracking. The coarse plates hold exactly -703.40 mV 0.2 ns after every sampling edge, but at the first comparator clock they read about -670 mV in even conversions and about -674 mV in odd ones (-669.3, -674.2, -670.4, -673.0, -669.8, -674.6, -670.8, -673.5 mV), and the residue at handover follows (6.9, 3.6, 3.8, 3.6, 6.4, 3.1, 4.5, 4.1 mV). At +22 mV the same alternation is below 0.2 mV, so the error grows with the input, like a difference of about 0.5 % in the coarse attenuation between even and odd conversions. The parity signal itself only reaches a hold latch in the coarse sequencer, so we do not know yet what alternates. It arises between the sampling edge and the first comparison, in cells we did not change, and it is not caused by vcm. In seven of the eight tt ramp parts the largest deviation from the line is the first conversion, an even one at the level nearest negative full scale (2.07 LSB in part 4).

The 33 mV is the coarse comparator's kickback, and the alternation comes from reading the plates on its slope at a `clkc` edge that moves by a few picoseconds with the parity. The sample itself does not move (front-sample-kickback.md).

## Later change

Over 32 conversions in a row at ss the settled vcm slowed the backend by about 0.9 ns, which made the latency creep by more than the sequence bench allows. The divider's halves are now 24 um (about 24 kohm each, 18 uA at tt and 20 uA at ff), which cut that slowing to about 0.35 ns (the note on conversions in a row at ss under mismatch).
