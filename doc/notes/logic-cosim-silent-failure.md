# Silent failures in the cosim smoke test

Two runs of tests/cosim_smoke.sp passed when they should not have.
With a wrong path to the shared object, d_cosim prints "failed to load simulation binary" and ngspice still exits 0 with every output held at 0.
In the first version of the deck, `let valid_bit = got_valid > 0.9` wrote a file called `0.9` into the working folder, because `>` is output redirection in the control language, and a vector written as `[0 0 1]` was rejected, which made every later `if` false and left the failure count at 0.
The deck now compares with `gt`/`eq`, builds its tables with `compose`, starts every measure from -1 (a failed meas keeps its old value) and counts rows that pass, so it exits 0 only when all nine rows match.
We checked the fix by pointing the deck at a missing .so (exit 1, six failed rows) and by changing one expected code (exit 1, one failed row).
