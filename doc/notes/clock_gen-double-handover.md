# Each sample was amplified twice

The first whole-loop run (a scratch bench, not kept, with behavioural stand-ins for the amplifier, the arrays and the comparators, tt, three samples) showed two handovers per sample: amp rose at 87.3 ns, fell 5 ns after backend done at 102.8 ns, and rose again at 103.7 ns.

The handover request was coarse done and amplifier idle and backend reset over. Coarse done stays high until tracking clears the trial latches, which happens only at the falling clock edge, so as soon as the backend reset the amplifier the request was true again and the same (by then disturbed) residue went through a second amplification. The second backend done wrote the buffer entry a second time.

The fix adds the handed-over latch (hov) to the request, so a coarse conversion can be handed over once. After the fix the same bench gives one handover per sample (87.3, 137.3 and 187.4 ns) and the codes 511, 705 and 432 for inputs of 0, +300 and -123 mV.
