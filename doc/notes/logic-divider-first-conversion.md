# First conversions after reset came out invalid

The first whole-converter run with the output logic in d_cosim (a scratch bench, not kept, tt, three samples) converted every sample, but `valid` was low at both read edges it reached. The radix-2 divider for 2048/W started on the first rising edge after the synchronised reset and needed twelve more, so the first valid code was the eleventh sample's. A ramp part counts its first conversion after reset, which is read on the third rising edge after release.

The divider is now radix 8, steps on the falling edge, and starts from its asynchronous reset state (remainder 1024, four steps to go) with the divisor taken from `trim` directly. Between `rst_n` rising and the edge that reads the first sample there are always four falling edges, so the quotient is ready in time. A trim change is still caught on the next falling edge against a registered copy, and restarts the division.

An Icarus run over all 1024 trim words (scratch testbench, not kept) gave floor(2^22 / (1536 + trim)) after four falling edges with no error, and the restart after a trim change. The cosim smoke test now expects sample 10, the first it strobes, to be valid with code 512.

A second cause showed up once the divider was fixed: `valid` still never rose in the whole-converter deck. Verilator starts every signal at zero, and the deck's `rst_n` started low, so the logic never saw a falling `rst_n` and its asynchronous reset (which now also starts the division) never ran. In silicon the reset is a level. The converter decks now pulse `rst_n` low from 0.5 to 2 ns, which gives the same release edge as before.

The falling-edge schedule above no longer holds. With one synchroniser for both sides the divider steps on the rising edge, as described in logic-one-reset-synchroniser.md.
