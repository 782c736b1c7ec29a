Design review
=============

The plan was reviewed by reading and calculation before any circuit was drawn. Each row below is a fault that the review could show with a concrete case, the fix that went into the design, and where the fix is exercised.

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
     - Ramp parts start from reset and count their first conversion. The logic bench releases reset at twelve phases of ``clk`` (``logic_bench`` row).
   * - 3
     - At a gain of 8.96 the backend covers 44.6 mV of residue, not 50 mV. A linear sum of the error terms (25 + 10 + 6 + 2 + 2 mV) times 8.96 is 403 mV, and a noisy last coarse decision adds 4 mV, so the backend clips by up to 3 LSB beside coarse transitions.
     - Margin
     - Budget held at the highest gain with random terms in root sum square: coarse offset 8 mV and amplifier offset 5 mV (3 sigma) give 12.4 mV against 19.6 mV.
     - ``overrange_high`` and ``overrange_low`` rows at 3 sigma over eight samples; the model bench prints the margin of each sample it characterises; residue gain under mismatch.
   * - 4
     - A weak-inversion amplifier's g_m/I moves 31 % between 0 and 85 C. With one trim a 12 % gain change leaves a sawtooth that takes SNDR to about 50 dB. 55 dB allows about 5.8 % drift and 58 dB about 3 %.
     - Blocks the SNDR row
     - Gain drift at most 5 % over supply and temperature at one process. The SNDR bench trims at the corner's process, 1.80 V and 25 C, then converts at the corner.
     - Model bench, ``sndr`` and ``sndr_mismatch`` rows. At ss the gain still drifts by 6.1 %, and SNDR misses (listed in ``signoff/pending``).
   * - 5
     - A backend done that lands after the next coarse done lets the hold bank change 0.3 ns after ``done`` while the capture flops still see the old strobe, so the code takes the next sample's coarse bits (32 LSB off). An amplifier that never crosses its threshold stops conversion while ``valid`` stays high.
     - Blocks every row at that corner
     - Handover waits until 5 ns after the previous backend done. The amplifier's done has a timeout. ``valid`` comes only from written entries.
     - Ramp ``handover_margin_ns`` and latency at every corner. Logic bench cases with a missing ``done``, which must drop ``valid`` and never repeat a code.
   * - 6
     - With 8 fF units the array is 256 fF per side. The amplifier input pair (about 57 fF) and the comparator and switch (about 25 fF) leave an attenuation of 0.77 instead of 0.889: a 43 mV coarse step and a full scale of 1.38 to 1.52 Vpp.
     - Blocks the full scale and the function rows
     - Units of about 15 fF (0.5 pF per side), an array at least eight times its fixed top-plate load, and an attenuation capacitor that sets 0.889.
     - Ramp at 98 % of full scale, with the measured coarse step printed at every corner (``coarse_step_mv``).
   * - 7
     - With D = W(R - 16) + B + 480 and W trimmed to 4G, one output step is 50 mV/W. At G = 8.96 the code clips at +-714 mV and a -0.5 dBFS tone gives 33 dB.
     - Blocks the SNDR row and full scale
     - D = 512 + 32(R - 16) + (B - 32)32/W, with 2048/W from a sequential divider whenever ``trim`` changes.
     - Output logic as built (``rtl/output_logic.sv``); the logic bench's gain and trim cases; the model bench, which trims a different word at every corner.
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
     - ``flow_setup_slack`` row, slow and fast corners with a 5 % derate.
   * - 11
     - The limits ask for 98 % of full scale but the plan said +-0.75 V, which would hide a short full scale. A uniform 24.9 mV pitch also falls into two narrow bands within the coarse step.
     - Minor
     - Ramp levels within +-0.784 V, each part shifted by a different multiple of 6.25 mV.
     - ``tests/cases/ramp_levels.csv`` and its generator ``scripts/make_ramp_levels.py``.

The review also recomputed, and found sound: the code arithmetic and clipping beyond full scale, the trim span, the forced-code values (B16 - B17 = 32 at a gain of 8), the coarse redundancy on trials 1 to 5, the coarse common mode under split switching, latency and handover margin at ss, tracking settling, kT/C and total noise, power, reference recovery through 10 ohm, and the capture window of the two-entry buffer for latencies from 15 to 90 ns.

Second round
------------

The first cut was measured and the plan for closing the corners was reviewed again by reading, against the requirements, the plan and the cells as built. These rows continue the numbering.

.. list-table::
   :header-rows: 1
   :widths: 4 30 10 30 26

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 12
     - The overrange margin was only printed. A coarse comparator at 20 mV (3 sigma) and an amplifier offset of 5 mV of the same sign at a gain of 8.96 put the residue at 50 mV against the backend's 44.6 mV, so codes beside coarse transitions are 3.5 LSB off, while every row passes because the ramp has no mismatch.
     - Hides a true overrange failure
     - The overrange bench measures the coarse comparator's trip, the amplifier's offset and the gain together in each fixed-seed mismatch sample and prints the margin left at each end of the backend range. Rows of our own hold both margins at 0 mV or more at 3 sigma over eight samples at every corner.
     - ``overrange_high`` and ``overrange_low`` rows.
   * - 13
     - Ramp levels 24.9 mV apart hide a slow sampling switch. A switch at 15 kohm leaves 5 % of each step, 1.3 mV on the ramp but 25 mV on a full-scale 2 MHz input.
     - Hides a broken switch
     - The ramp's levels are reordered so that successive samples within a part are at least 0.5 V apart (566 mV at least as built), and each part still lands at its own offset within the coarse step.
     - Ramp rows; the level generator refuses a smaller step, and ``make unit`` compares the committed levels with it.
   * - 14
     - The SNDR budget left out the output rounding. At a gain of 7.04 the backend step is 0.51 mV rms and rounding to 10 bits adds 0.45 mV rms, so 5 % of gain drift gives 54.4 dB.
     - Blocks the SNDR row
     - Gain drift at most 3 % over supply and temperature at each process corner, which leaves about 55.7 dB.
     - ``make drift`` (recorded in the residue notes); ``sndr`` and ``sndr_mismatch`` rows of the model bench, which trims at 1.80 V and 25 C and converts at the corner.
   * - 15
     - Separate reset synchronisers for the analog control and the output logic may leave reset on different falling edges. The logic then reads the other parity's entry and every code comes one period early with ``valid`` high.
     - Breaks the two-period delay
     - One synchroniser in ``clock_gen``, whose output resets both the analog control and the output logic. ``rst_n`` may be released at any time.
     - Ramp part 8, which releases ``rst_n`` on a rising ``clk`` edge and counts its first conversion; the cosim smoke deck checks the first eight samples after reset; the logic bench's reset cases at twelve phases of ``clk``.
   * - 16
     - The residue gain was a point on three different curves picked by a timer. With done held off, tt settled at 11.3, ss still rose at 38 ns and ff peaked at 8.2 and fell to 7.6, so the timer gave 8.09, 5.69 and 7.40.
     - Blocks the residue gain and corner rows
     - The degeneration capacitors now set a ratio near 10.7 against the backend plate instead of 15.6, the sources idle at the rails, and done follows the loop current rather than a timer, so a slow corner amplifies for longer. The gain now lies between 7.16 and 8.41 at every corner and mismatch sample, but the curve still rises through the done window by more than 1 %, which stays listed.
     - Residue rows; ``make plateau`` and ``make drift`` (recorded in the residue notes); ``residue_drift`` in ``signoff/pending``. The flat-plateau target is retired, because no plateau comes within the time the latency allows, and the done on a current ratio, now in the cell, replaces it.
   * - 17
     - Memory was measured at a fixed 14.5 ns idle. The reset starts only after the delayed backend done, so the idle is the handover margin less that delay, and a reset that meets 0.5 % in 14.5 ns leaves 16 % in 5 ns.
     - Blocks the corner rows once the amplifier takes longer
     - The memory case runs at an idle no longer than the shortest one the converter shows, and the ramp prints that idle (``idle_ns``).
     - ``residue_memory`` row of our own; ramp ``idle_ns``.
   * - 18
     - Wider amplifier inputs move the coarse step. The step is A/(A + Att + P), the MIM cell moves by +22 % and -19 % between the cap corners while P (about 45 fF of gates and wiring) does not, which gave 51.2 mV at ss and 49.7 mV at ff.
     - Blocks the 2 % coarse step and the full scale
     - Larger coarse cells (2.6 um, for the redesigned amplifier's 41 fF of idle gates), so the fixed load is about 6 % of the top plate, with the attenuation capacitor reset for 50 mV.
     - ``coarse_step`` row of our own on the overrange bench's figure at every corner.
   * - 19
     - A locked row without samples runs without mismatch, so the model's characterisation would find zero offsets and equal units and print a margin of +19 mV where the sampled row reads about 0.
     - Hides array and offset errors from the SNDR row
     - A row of our own on the model's SNDR with eight samples at every corner.
     - ``sndr_mismatch`` row: eight samples at every corner, each characterised on its own.
   * - 20
     - A flow report's power uses Liberty tables and another activity than the converter's.
     - Would misstate power
     - The power bench keeps the gate-level transient of the synthesised logic with the converter's clock and ``done``.
     - ``power`` row.
   * - 21
     - A characterisation in each of 24 ramp parts, sampled model runs, extracted netlists and four planted faults would take CI past 30 minutes.
     - Slows CI
     - Plateau, drift and crossings are make targets outside CI, and the CPU time of each bench is recorded.
     - CI log and the note on bench times.
   * - 22
     - ``make demo`` ran ``--at part=4``, which reaches the bench as ``SIGNOFF_PART=4.0``, and ``int()`` refused it, so a new user's first command failed.
     - First command fails
     - The bench reads its part as a whole number and refuses anything else.
     - Unit tests of the part parsing; ``make demo`` on a clean clone.
   * - 23
     - A single diode for both replicas carries the sum of the two sides' currents. At ss the early current still holds the whole input, so at +-50 mV that sum is 1.32 times its value at zero input, against 1.03 at done. Done then comes early at the ends of the range and puts about 1.5 % of cubic error on the residue.
     - Blocks residue linearity
     - One diode on each side, and the early value taken from the average of the two diode voltages, which follows the geometric mean of the currents and does not depend on the input.
     - In the cell: each diode couples onto the comparator's first input through two MIM units, so that input follows the mean of the two diode voltages. ``residue_linearity`` row (0.09 % at ss and 0.30 % at ff in the residue bench on the schematic).
   * - 24
     - An ideal ratio detector at K = 8, sampled 0.8 ns after handover, still leaves 3.5 % of drift at ss, and the SNDR row at ss needs about 4 % in all. Each millivolt of detector error is about 0.9 % of gain.
     - Blocks the SNDR row at ss
     - K and the early value are chosen on the repeated-handover screen, with at most 2 % for the ideal detector before any sizing, and a larger K where the drift needs it, inside the latency and margin budgets.
     - In the cell, with K from a step of n UT ln 13 and MIM units, the step delivered from low-impedance copies of the diode pair so that it holds over repeated handovers (spread 0.26 ns at ss, ``residue_done_spread``). Screened drifts -2.40, -1.33, -2.70 and -2.94 %; ``make drift`` gives 2.27, 2.40 and 2.94 % at tt, ss and ff; the model's five-handover characterisation gives -2.59 % at ss. ``sndr`` and ``sndr_mismatch`` rows. The first detector in the cell lost its step over repeated handovers, so its steady gain fell 3.6 % at ss and one mismatch sample missed 55 dB (the note on done on a current ratio, attempt 10).
   * - 25
     - In the 1/t tail the done time follows the sampling instant multiplied by K, so at K = 8 a 60 fF load that slows the sampling edge by 0.3 ns moves done by 2.4 ns.
     - Latency at ss and robustness to layout
     - Prefer the held peak, which has no timing node, or make the sampling edge regenerate and budget its error.
     - Not met. The cell samples at the release of the last auto-zeroed stage, after a delay chain. A chain six times wider and a trip armed by the comparator's own waiting state took the chain from ``q3`` to ``q8`` and the trip under 0.5 ns, but 60 fF on the replica drain ``rda`` still moves done by 10.1 ns at ss, and ten other nodes by more than 0.5 ns. ``residue_done_load`` row of our own (60 fF on ``rda``), listed in ``signoff/pending`` with its figure and six recorded attempts.
   * - 26
     - The next handover request fires as soon as the delayed backend done clears, a few gate delays after ``amp`` falls. At ss a done at 20 ns plus a forced backend decision leaves about 3 ns of amplifier reset, below the 5 ns at which memory is measured.
     - Memory and tracking at ss
     - The request also waits for a timer that runs only while ``amp`` is low (``clock_gen``). It and the backend reset delay before it discharge a gate capacitance through a poly resistor (the note on the spread of the clock_gen timers); the idle timer has half the resistor, 3.3 to 4.4 ns of ``amp`` low over the corners and crossings (row 32).
     - ``make idle`` (clock_gen testbench with a late backend done, outside CI); ramp ``idle_ns``; ``residue_memory`` row at a 3 ns idle.
   * - 27
     - An offset in the detector's comparison scales done exponentially in its size over the thermal voltage. A pair with 8 mV at 3 sigma takes done at ss from 17.1 to about 22 ns and moves the gain by about 7.5 %.
     - Gain under mismatch and latency at ss
     - Detector offset at most 1.5 mV sigma, hold pedestal included, in the residue core's budget and in its mismatch runs.
     - The comparator's offset is stored at the sample by three auto-zeroed stages, and K comes from MIM units and a static diode pair. The residue bench's eight samples at ss all give a done from the threshold, with gains of 8.34 to 8.78, but done spreads from 16.3 to 28.5 ns, more than 1.5 mV sigma would give; the replicas' own mismatch is the likely share, which no run has separated yet. Residue rows with samples; ``sndr_mismatch``.
   * - 28
     - The replica and reference currents of today's detector differ by only 0.2 to 0.4 uA through the whole amplification, so the sense node creeps down to its trip level. With 60 fF more on it, done at tt moved from 7.40 to 17.26 ns and at ss did not come within 32 ns.
     - Blocks the drawn core in the converter
     - A regenerative detector whose node capacitance does not set the time.
     - The sense node is gone; done comes from auto-zeroed inverter stages. Their own nodes still move done with 60 fF (row 25). The drawn core still has the old detector, so its LVS against the schematic is listed, with its gain row ``residue_core:spec:residue_gain_drawn``.
   * - 29
     - The replicas are not slices of the loop. Their drains sit near the trip level (0.8 to 1.0 V) while the input pfet drains sit at 1.23 to 1.38 V, so the main-to-replica current ratio at done is 4.4 to 7.9 over the conditions, against 22.6 by sizing.
     - Drift
     - Replicas cascoded from the pfet cascode gate.
     - In the cell: the replicas have cascodes on ``gcp``. With the cascode the ratio ran from 22 at the sample to 15 at done at both tt and ss in the screened attempts.
   * - 30
     - The ratio alone does not hold the hot end at low supply. The ideal held peak at K = 13 gives -7.3 % at (ss, 1.71 V, 85 C) and a gain of 6.72 at (ff, 1.71 V, 85 C), because the input nfets keep only 0.08 to 0.14 V from drain to source there and the current falls partly through the drain when hot.
     - Blocks the drift target and the crossing gain
     - Split the nfet stack's voltage first, with ``gcn`` at about 0.7 vdd, and make K grow with temperature only if the crossings still need it. The drift table includes the combined ends.
     - In the cell: ``gcn`` at 2/3 of the supply, chosen between four strings for the hot end and the ff INL (the note on done on a current ratio). ``make drift`` runs the combined ends; ``residue_drift`` in ``signoff/pending`` holds its figures.
   * - 31
     - Both comparator outputs dip together first, so decoding each against a gate threshold set both polarities near balance.
     - Codes a coarse step off
     - Decide on the outputs' difference; keepers on trial latch nodes.
     - ``trial_polarity``, ``threshold_inl`` rows.
   * - 32
     - At ss under mismatch the second stage and both timers exceed 50 ns, so latency grows until a sample is lost.
     - Loses samples
     - Idle timer halved, memory at 3 ns; stiffer vcm divider. Eight samples fit.
     - ``sequence`` rows.
