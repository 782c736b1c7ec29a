# Residue amplifier: drain-induced threshold shift ate the gain

The first degenerated FIA had no cascodes. In a scratch deck (not kept) with ideal bench switches at tt, the
differential gain stopped at about 4.8 although the capacitor ratio
(Cdn + Cdp) / C_backend was 7.9. The same circuit with a 38 pF load, where the
outputs hardly move, delivered 92 % of the ideal charge, so the loss came from
the outputs and not from incomplete settling.

The outputs swing eight times the input. With the input pfet at L = 0.15 um the
drain-induced threshold shift moves the source end point by roughly
0.08 x the output swing, which divides the gain by 1 + 0.08 x 8. Longer channels
(L = 0.35 to 0.5 um) brought the loss down but starved the amplifier at ss, where
the pfet threshold rises to 0.9 V.

We added cascodes (lvt nfet and pfet, L = 0.15 um) between the input drains and
the isolation switches, biased from a resistor string (now at 2/3 and 1/3 of
vdd). The input devices stay short for speed. In the same ideal-switch scan with
L = 0.15 um inputs and a 4 pF pair of capacitors, the gain at tt then reached 7.1
after 9 ns instead of stopping near 4.8.
