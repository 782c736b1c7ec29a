Design review
=============

The plan was reviewed by reading and calculation before any circuit was drawn. Each row below is a fault that the review could show with a concrete case, the fix that went into the design, and where the fix is exercised. "Later" means the part that covers the fault is not built yet and stands in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 4 30 10 30 26

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - At ss the amplifier is done at about 18.5 ns and the backend decides until about 31.5 ns, while tracking from the 25 ns falling edge swings the coarse plates (the amplifier gates) by up to 0.375 V per side. About 4 % of that reaches the held residue through the gate-drain overlap, which is 2 to 4 backend LSB.
     - Blocks the corner and model rows at ss
     - Amplifier done disconnects the reservoir and opens series isolation switches between the amplifier outputs and the backend plates (``residue_core``).
     - Residue bench, second case (``hold_disturbance_mv``); ramp at ss.
   * - 2
     - ``rst_n`` rising inside the logic's recovery window lets the analog side sample at one edge while the logic leaves reset one edge later, so every code is read one period off. After reset there is no amplifier or backend done, so the interlocks either block the first handover or sample an untracked array.
     - Breaks the fixed two-period delay
     - One reset synchroniser on falling ``clk`` edges on both sides. Reset puts the interlocks in their post-done state with tracking on. A sample parity travels with the raw code and picks the buffer entry, and ``valid`` comes only from a written entry.
     - Ramp parts start from reset and count their first conversion. Logic bench cases for reset release at each clock phase come later.
   * - 3
     - At a gain of 8.96 the backend covers 44.6 mV of residue, not 50 mV. A linear sum of the error terms (25 + 10 + 6 + 2 + 2 mV) times 8.96 is 403 mV, and a noisy last coarse decision adds 4 mV, so the backend clips by up to 3 LSB beside coarse transitions.
     - Margin
     - Budget held at the highest gain with random terms in root sum square: coarse offset 8 mV and amplifier offset 5 mV (3 sigma) give 12.4 mV against 19.6 mV.
     - Model figure of the overrange margin at +-3 sigma (later); residue gain under mismatch.
   * - 4
     - A weak-inversion amplifier's g_m/I moves 31 % between 0 and 85 C. With one trim a 12 % gain change leaves a sawtooth that takes SNDR to about 50 dB. 55 dB allows about 5.8 % drift and 58 dB about 3 %.
     - Blocks the SNDR row
     - Gain drift at most 5 % over supply and temperature at one process. The SNDR bench trims at the corner's process, 1.80 V and 25 C, then converts at the corner.
     - Model bench, sndr row (later); residue gain printed at tt, ss and ff now.
   * - 5
     - A backend done that lands after the next coarse done lets the hold bank change 0.3 ns after ``done`` while the capture flops still see the old strobe, so the code takes the next sample's coarse bits (32 LSB off). An amplifier that never crosses its threshold stops conversion while ``valid`` stays high.
     - Blocks every row at that corner
     - Handover waits until 5 ns after the previous backend done. The amplifier's done has a timeout. ``valid`` comes only from written entries.
     - Ramp ``handover_margin_ns`` and latency at every corner. Logic bench case with a missing ``done`` (later).
   * - 6
     - With 8 fF units the array is 256 fF per side. The amplifier input pair (about 57 fF) and the comparator and switch (about 25 fF) leave an attenuation of 0.77 instead of 0.889: a 43 mV coarse step and a full scale of 1.38 to 1.52 Vpp.
     - Blocks the full scale and the function rows
     - Units of about 15 fF (0.5 pF per side), an array at least eight times its fixed top-plate load, and an attenuation capacitor that sets 0.889.
     - Ramp at 98 % of full scale, with the measured coarse step printed at every corner (``coarse_step_mv``).
   * - 7
     - With D = W(R - 16) + B + 480 and W trimmed to 4G, one output step is 50 mV/W. At G = 8.96 the code clips at +-714 mV and a -0.5 dBFS tone gives 33 dB.
     - Blocks the SNDR row and full scale
     - D = 512 + 32(R - 16) + (B - 32)32/W, with 2048/W from a sequential divider whenever ``trim`` changes.
     - Output logic as built (``rtl/output_logic.sv``); model bench at a high-gain corner and logic bench across the trim range (later).
   * - 8
     - The amplifier inverts. Wired straight, every coarse code runs backwards (+20 mV gives 499, +30 mV gives 556).
     - Breaks conversion
     - The amplifier outputs cross over to the backend arrays.
     - Residue bench prints the signed gain, so a negative gain fails the 7.04 minimum.
   * - 9
     - About 6000 time points a conversion at 6.7 ms each puts a ramp part near 7 minutes at ss, and the gate-level power transient had no budget. The whole run comes to about 185 CPU minutes.
     - Slows CI past its 30 minute aim
     - Ramp part budget of about 6 minutes, measured at the first landing. Power transient over two periods.
     - CI log; the measured CPU time of a ramp part is in ``doc/notes/ramp-cpu-time.md``.
   * - 10
     - From the slow Liberty tables a ripple-carry weight datapath takes about 19 ns against a 10 ns window, a tree about 9.4 ns with derate.
     - Degrades setup slack
     - The smaller 7 by 12 bit product of finding 7 and a 10 ns done-to-clk constraint in the flow.
     - Flow setup slack row (later).
   * - 11
     - The limits ask for 98 % of full scale but the plan said +-0.75 V, which would hide a short full scale. A uniform 24.9 mV pitch also falls into two narrow bands within the coarse step.
     - Minor
     - Ramp levels within +-0.784 V, each part shifted by a different multiple of 6.25 mV.
     - ``tests/cases/ramp_levels.csv`` and its generator ``scripts/make_ramp_levels.py``.

The review also recomputed, and found sound: the code arithmetic and clipping beyond full scale, the trim span, the forced-code values (B16 - B17 = 32 at a gain of 8), the coarse redundancy on trials 1 to 5, the coarse common mode under split switching, latency and handover margin at ss, tracking settling, kT/C and total noise, power, reference recovery through 10 ohm, and the capture window of the two-entry buffer for latencies from 15 to 90 ns.
