# Tracking never restarted at ff

A three-sample whole-converter run at ff (scratch bench, not kept) converted the first sample and then stopped. Tracking did not come back after the first conversion, so coarse done stayed high and no further handover happened.

The latch that allows tracking was set by amplifier done (fdone and hov) and cleared by the `clk` level. At ff the backend finished at 98.4 ns and reset the amplifier at 102 ns, which took fdone low again, while `clk` was still high until 105 ns. With the set gone before the reset was released, the latch ended up cleared, and tracking, which needs `clk` low and the latch set, never started. At tt the backend reset came after the falling edge, which is why tt worked.

The latch is now cleared by a 0.2 ns pulse on the sampling edge instead of the `clk` level, so a set that arrives while `clk` is still high is kept. The same run then converted all three samples at ff (latency 18.3 ns). The backend reset delay, which had come out at 3.6 ns at ff against the 5 ns it must give, was lengthened at the same time (starved pfet from 1.5 to 2.2 um long).
