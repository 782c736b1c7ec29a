# Two reset synchronisers could disagree

`rst_n` went to two synchronisers, the two falling-edge flops in clock_gen and another pair inside the output logic. Each can resolve a release near a falling `clk` edge on a different edge. The logic then leaves reset one period before or after the analog side, its read parity is opposite to the sample parity, and every code comes out one period early with `valid` high. No bench released `rst_n` close enough to an edge to show it.

We now keep the synchroniser in clock_gen only. Its output is buffered onto a new port of ardent_core, `rst_sync_n`, and ardent_pipe feeds that to the output logic in place of `rst_n` (bit 25 of the d_cosim input vector). The logic has lost its own flops, and the top port list is unchanged.

The divider needed a new schedule. It stepped three quotient bits on every falling edge and relied on four falling edges between `rst_n` rising and the first read, two of them in its own synchroniser. With the shared reset it leaves reset on the same falling edge as the analog side, and only two falling edges remain before the first read. It now runs six restoring steps on each rising edge and needs two of them. The first sampling edge and the one after it are exactly those two, so the quotient is ready at the edge that reads the first sample. Stepping on the rising edge also keeps the divider's flops half a period away from the reset release, which comes a flop delay after a falling edge. The result is unchanged, floor(2^22 / (1536 + trim)).

In the converter decks at tt the synchroniser comes out of the operating point with `rst_sync_n` already low, so the logic in Verilator never sees a falling reset. Its clk flops still take the reset branch on the rising edge during reset, and its done flops keep Verilator's zeros, which are their reset values. In silicon the reset is a level and this does not arise.

| Check | Command | Result |
|---|---|---|
| Divider over all 1024 trim words, ready after two rising edges and not after one, and restart on a trim change | `python3 -m pytest tests/test_logic_divider.py` (Icarus, tests/divider_tb.sv) | 0 failures |
| Same testbench with the divider starting three steps from the end, or from 1023 | scratch copies of the RTL | 1024 and 1025 failures |
| Cosim smoke deck, reset released 0.3 ns after a falling edge, first eight samples after reset | `ngspice -b tests/cosim_smoke.sp` | 9 of 9 rows, sample 0 valid with code 512 |
| Whole converter, old levels of part 4 | `signoff sim signoff/ardent_pipe.toml ramp --corner tt --at part=4 -j 1`, schematic | first code after reset valid (409), local INL 0.583 LSB, latency 25.2 ns, 297 s |

Synthesis (`scripts/synth_logic.sh`) gives 1097 cells and 8728 um2, against 1019 cells and 8622 um2 for the radix-8 divider. The power bench (`signoff sim signoff/ardent_pipe.toml power --corner tt -j 2`, schematic, about 13 minutes, most of it in the gate-level transient) gives 0.4792 mW in all, 0.3643 mW for the converter and 0.1149 mW for the synthesised logic, against 0.118 mW for the logic before.
