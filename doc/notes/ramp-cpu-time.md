# CPU time of a ramp part

The plan gave a ramp part about 6 minutes of one core at ss. In the first whole sign-off run on this machine (`signoff run signoff/ardent_pipe.toml`, 8 cores, eight parts at a time), part 1 at ss took 228 s of elapsed time for 6002 accepted time points and 30,191 Newton iterations over 533 ns of simulated time, and part 1 at tt took 274 s. Eight parts of one corner finished in about 4.5 minutes of wall time.

Two settings of the converter deck account for most of the gap to the plan. An XSPICE device (the d_cosim output logic) makes ngspice lower the truncation tolerance of the whole circuit to 1, and we put it back to the default of 7 with `xtrtol`. On a three-sample tt run (scratch bench, not kept) that cut the time points from 4744 to 2665 and the run time from 254 s to 169 s, with the same codes, and moved the latency by 1.1 ns. KLU instead of the default Sparse solver then took the same run from 169 s to 122 s.

The output logic's gate-level power transient, about 10,000 transistors, was the longest single run: 33 minutes with Sparse over 450 ns, and about 10 minutes with KLU over 350 ns.

The `xtrtol` of 7 was later taken back to 1, because it moved single codes by up to 2 LSB, and then set to 3 once the bootstrap switch was fixed (see the note on the simulator's truncation tolerance).
