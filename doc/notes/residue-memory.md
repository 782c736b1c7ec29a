# Residue amplifier remembered the previous residue

Part 7 of the ramp at tt failed local INL at 4.8 LSB in the first whole-converter sign-off run (`signoff sim signoff/ardent_pipe.toml ramp --corner tt`). One sample with a -1.3 mV residue came out of the amplifier at +52 mV, after a sample whose output had been -186 mV. The residue bench could not show it, because it resets the simulator between its sweep points.

A scratch deck with two handovers in one transient (not kept) confirmed the memory: +326 mV out of the first amplification left -124 mV on a zero input in the next, 38 % of the previous output with the opposite sign. The idle reset of the degeneration capacitors (3.6 pF and 2.4 pF) went through 2 um and 4 um switches, a time constant of about 7 ns, so after a 14.5 ns idle about a third of their charge was still there at the next handover.

The source-to-far-plate switches are now 20 um (nfet side) and 40 um (pfet side), the far plates return to vcm through 8 um switches, and the amp inverter that drives them is four times larger. The same deck then leaves -4 mV after +324 mV (1.2 %), and the converter has about 29 ns of idle time at tt, twice that of the deck.

The wide mid-rail switches still left 16 % at ss, where an nfet with its gate at
1.71 V and its channel near 0.9 V hardly conducts. The redesigned core clamps the
sources and far plates to the rails instead, where every switch sees the full supply,
and adds an equalizer between btp and btn. The bench now hands over again 5 ns after
amp falls, the shortest idle that a 10 ns handover margin allows. The memory is then
0.010 % at ss and at most 0.34 % over the eight ss mismatch samples (residue bench,
`signoff sim signoff/ardent_pipe.toml residue --corner ss --samples 8 -j 2`, schematic).

The drawn core (see the note on the drawn residue core) then gave 0.6 to 0.8 % at every
corner in the same bench, although every node was back within 0.02 mV of its idle value
before the second handover. The figure had compared the second output with the offset
of the sweep, whose runs each start from a settled bias. The first cycle leaves the
cascode bias and the reservoir slightly off, the same whatever its residue, and that
moved the second output. The bench now makes two memory runs, with first residues of
+40 mV and -40 mV, and the memory is the difference of their second outputs over the
difference of their first ones, which leaves out everything that does not depend on the
previous residue. The windows also grew by 10 ns, because done now comes up to 27 ns
after handover at ss.
