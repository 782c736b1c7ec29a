# Held top plates drifting through an idle comparator

In the charge-injection deck at tt (both coarse sides held for 35 ns with the comparator clock low), the held top plates crept upward by about 22 uV/ns on the side held at 1.28 V and 5 uV/ns on the side held at 0.48 V. The drift is signal dependent, so it would show up as a gain error of about 0.15 mV at full scale over a 10 ns hold. Removing the comparator from the same deck removed the drift entirely, so the switch leakage was ruled out.

The cause was the StrongARM tail node. With clk low it floats, and it slowly charges up through the input pair in subthreshold. The changing channel charge of the input pair couples onto the top plates through the gates.

We added a small PMOS (XMRT) that parks the tail at vdd while clk is low. The input pair is then fully off in precharge, the held top plates move by less than 1 uV over 20 ns, and the net kickback per decision dropped to well below 1 uV. The decision time at tt rose from 0.31 to 0.32 ns.

The block decks behind these figures were scratch decks and are not in the repository.
