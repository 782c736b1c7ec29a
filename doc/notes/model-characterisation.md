# Characterisation of the behavioural model

`scripts/characterise.py` gives the 25 block parameters of the behavioural model at one corner from three short ngspice decks, each on one thread in its own run folder. The decks include the signoff header and netlist. When the supply or temperature is overridden, a copy of the header with its `.param vdd` and `.temp` lines replaced is written into the run folder, and the run fails if either line is not found exactly once. The ramp bench calls it after the transistor run, and the model then converts the part's own eight levels with trim 512 and the part's own reset release.

## The runs

| Deck | Circuit | Parameters |
|---|---|---|
| block, one transient | sampling switches, both coarse arrays, coarse comparator, residue core, both backend arrays, every array control on its own source | coarse steps, coarse offset, amplifier gain, offset, c2, c3 and done time, backend steps, backend offset |
| timing, one transient | coarse loop (switches, arrays, comparator, coarse sequencer, idle residue core), backend loop (residue core, backend arrays, backend sequencer), clock_gen alone | coarse_ns, backend_ns, handover_wait_ns |
| noise, .op, .ac and three .noise | plate capacitance fixtures, amplifier, backend and coarse comparators held at operating points from the block transient | input_noise_v, coarse_noise_v, backend_noise_v |

The block transient samples a zero input, then raises each coarse trial's two controls in turn (dp, which lowers the differential plate, then dn, which raises it again) 1.5 ns apart. Each step is the mean of the two moves, because the model has one step per trial. The coarse comparator is then clocked once a nanosecond for 40 decisions on a +-16 mV ramp with the plates tracking, and its offset is the midpoint between the highest input decided low and the lowest decided high. Five handovers follow in the same transient, at DC residues of -45, +45, -22.5, +22.5 and 0 mV, each after 3 ns of tracking and with a 5.5 ns reset between them, as in the residue bench's memory runs. A cubic through the five (input at handover, output 0.5 ns after done) points gives the offset as its zero, and the gain and c2 from the cubic expanded about that zero. The amplifier's done time is the mean over the five handovers. After the last handover the backend plates hold, the five switched backend trials are stepped in the same way as the coarse ones, and the backend comparator sees a +-24 mV ramp put onto the held plates through two 0.5 fF capacitors. These load each plate by about 0.1 %, equally for the amplified residue and the backend steps, so the code does not see them. The sixth backend trial switches no capacitor, so its step never reaches a decision, and it is set to half of the fifth trial's measured step.

The noise follows the noise bench, with the windows taken from the block transient: the comparators' windows are the median time from a clock rise until an integrating node falls by 0.45 V, and the amplifier's is the zero-residue handover's done time. The backend reset's kT/C is sampled once a conversion, so it goes into `input_noise_v` through the nominal gain of 8, and `backend_noise_v` holds the backend comparator alone, at the backend plates.

Every offset and step is read from the instances in the deck, both sides of each array and both comparators, so under a mismatch sample they are the sample's own. The noise fixtures are separate instances and get their own draws.

## Results and CPU time

RESULTS

## Failures met

- The first block transient started the backend comparator's ramp from the injection sources' starting level, which the reset had already taken out, so the ramp only covered 0 to +48 mV and the trip was not found. The sources now jump to the ramp's start while the plates hold.
- The timing deck's operating point did not converge with the coarse trial latches free (gmin and source stepping failed, then a pseudo-transient took 25 s). Holding the coarse loop in reset through the operating point fixed it. Starting from `uic` instead left the residue core's cascode bias at zero, which settles in microseconds, and the backend loop gave no done.
- The clock_gen fixture first cleared its behavioural amplifier done and backend done at a fixed 28 ns. At ss with 1.80 V the delayed backend done had not come by then, so amp never fell and the second handover never came. They are now cleared only by amp falling, as in the blocks.
- A `.noise` after the first one leaves its spectrum in plot noise3, not noise1, so each spectrum is written from its own plot.
