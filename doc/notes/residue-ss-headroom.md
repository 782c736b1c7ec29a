# Residue amplifier: gain at ss is 28 % low

At ss (1.71 V, 0 C) the residue testbench gives a gain of 5.8 against 8.2 at tt and
8.0 at ff, with done 5.8 ns after handover
(`signoff sim signoff/ardent_pipe.toml residue --corner tt,ss,ff --samples 0`, before the reset
switches were widened; the sign-off run of 2026-12-20 gives 5.69, 8.09 and 7.40).

The gain is the unit ratio (Cdn + Cdp) / C_backend = 15.6 times the fraction of
the source-follower settling reached before done. At ss the lvt nfet and pfet
thresholds add up to about 1.5 V, so only 0.2 V of the 1.71 V reservoir drives
the input devices and they settle in weak inversion. With done held to 6 ns at
ss the fraction settled is about 37 %, against 52 % at tt. In a scratch scan (not kept) with the
timer disabled and 9 % larger degeneration capacitors, ss reached 8.8 only after
10.5 ns.

Two changes helped. Widening the input devices from 4 / 12 um to 6.4 / 19 um
raised the ss gain at 5.5 ns by about a quarter in a scan at equal capacitors.
Moving the cascode gates from 3/4 and 1/4 of vdd to 2/3 and 1/3 brought ff up to
tt (ff/tt from 0.89 to 0.98 in the testbench) and cost a little at ss (ss/tt from
0.73 to 0.70).

We also tried lifting the reservoir about 0.3 V above vdd with a 1 pF kick
capacitor switched just before the reservoir was connected. In that scan the
gain fell below 1 at tt and ff and below 4 at ss, and we backed it out without
finding the cause.

This is not fixed. Options left are a larger reservoir voltage done properly (a
clean kick sequence, checked for forward-biased wells), a done timer that waits
longer only at ss, or trimming the gain against the backend.

The redesigned core starts its sources at the rails, so the whole supply is across the
loop at handover, and smaller degeneration capacitors (2.2 pF on each source) settle
faster. The gain at ss is now 7.60 against 8.45 at tt, with done 14.9 ns after
handover. The gain curve at ss still rises about 2.5 % per 2 ns at done, which is the
remaining cost of the 0.17 V of headroom (see the note "looking for a plateau").
