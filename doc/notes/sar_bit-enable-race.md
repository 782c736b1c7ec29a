# Trial latch armed by its own decision

While writing the trial latch we traced a race that would have set two bits from one decision. A bit's enable is the previous bit's decided flag. That flag rises while the comparator still shows the decision that set it, so a plain enable lets the next bit capture the same cp or cn a few gate delays later.

The enable therefore goes through a latch that is open only while rdy is low, which is when the comparator is in reset and cp and cn are both low. rdy is two stages from the comparator outputs (the decision node and a NAND), and the next bit's decided flag is four stages away (the decision node, cp, the latch node and the flag), so the latch closes first. A bit that is already set blocks its own opposite polarity through xn and xp, so later decisions cannot flip it.

This was found by reading the timing before any simulation. A scratch bench (not kept, with stand-ins for the analog blocks, tt) converts 0, +300 and -123 mV to 511, 705 and 432 with one bit set per trial.
