# Residue amplifier: done came too early, then not at all

The first done trip was an lvt source follower charging 64 fF from vdd, with the
latch pull-down gated directly by that node. In the first residue testbench run at tt
(`signoff sim signoff/ardent_pipe.toml residue --corner tt --samples 0`) done
rose 1.5 ns after handover and the gain was 3.4. The follower delivered about
100 uA, ten times the estimate.

Enlarging the capacitor to 700 fF moved the crossing out, but the follower end
point (vdd minus a body-shifted threshold, about 1.0 V) sits close to the trip
level, so the pull-down only crept on and the timeout set done at tt. With an
inverter added to square up the ramp, done at ss still did not rise within 12 ns
of handover.

The timer now discharges a MIM capacitor from vdd through an lvt nfet
(W = 0.42 um, L = 1 um) with its gate at vdd, and an inverter squares up the
ramp before it reaches the latch. The current is near constant until the node
is half way down, so the delay is set by C / I and follows nfet strength
(4.2 ns at tt, 5.8 ns at ss, 3.5 ns at ff in the residue bench of the whole sign-off run of
2026-12-20).

The timer is gone in the redesigned core. Done now comes from the loop current,
sensed by pfet replicas against an nfet reference (see the note on the residue
amplifier), and only the RC timeout is left, as a guard that no corner reaches.
