# Output logic through the stock OpenROAD flow

`flow/run_flow.sh` takes `rtl/output_logic.sv` through the OpenROAD-flow-scripts installed with the kit ($FLOW_HOME, platform sky130hd), from synthesis to the final database and GDS. The flow reads the RTL, `flow/config.mk`, `flow/constraint.sdc` and `flow/post_cts.tcl` where they lie, and writes everything into `orfs/` under its run folder (`$SIGNOFF_DIR` under signoff, otherwise build/flow). Yosys reads the SystemVerilog with its built-in slang frontend (`SYNTH_HDL_FRONTEND = slang`). After the route, `flow/slack.tcl` reads 6_final.odb and the flow's own 6_final.spef into a fresh OpenROAD session for each corner, with only that corner's Liberty loaded, and `scripts/flow_figures.py` prints the worst of the two. The route's violations are counted in the detailed router's DRC report and checked against the last `Number of violations` line of its log, so a missing or garbled report fails the run.

The flow repairs at two corners, ss at 100 C and 1.60 V and ff at -40 C and 1.95 V (`CORNERS = slow fast`). The repair after the clock tree runs from `flow/post_cts.tcl` (`SKIP_CTS_REPAIR_TIMING = 1`), which sources the SDC again with `::clock_tree_built` set, so both clocks are propagated while it repairs. Both corners carry a 5 % derate, early 0.95 and late 1.05, on cells and nets.

## Constraints

| Port or clock | Constraint | Why |
|---|---|---|
| `clk` | 50 ns | 20 MS/s |
| `done` | clock of 50 ns, rising at 40 ns | Rises 10 ns before the clk edge that reads its entry, so every done-to-clk path is an ordinary setup check with a 10 ns window and both trees counted |
| `b` | against `done`: max 49.5 ns, min 5 ns | Stable from 0.5 ns before `done` to 5 ns after it |
| `parity`, `r` | against `done`: max 45 ns, min 5 ns | Held by the coarse hold bank from one handover to the next, and `done` comes only after the amplifier and six backend trials (about 11 ns at ff) |
| `rst_sync_n` | against the falling `clk` edge: max 5 ns, min 0.5 ns | Leaves the synchroniser in clock_gen on a falling edge, so recovery and removal are timed at both clocks |
| `trim`, `test_mode` | against `clk`: 0 ns, hold dropped | Static. They keep a one-period setup bound. Hold is dropped because a trim word caught while it changes is compared again on the next edge |
| outputs | against `clk`: max 10 ns, min 0 ns, 10 fF | Read on the next rising edge outside the block |
| inputs | driven by `sky130_fd_sc_hd__buf_2` | |

The 10 ns window counts from `done` at the port, which may come 90 ns after the sampling edge, to the reading edge at 100 ns. The input window is also taken at the ports, because `done` and the raw bits leave the backend together.

## Figures

`signoff sim signoff/ardent_pipe.toml flow --corner tt`, run once with `HOME` empty and `TMPDIR=/tmp`, on the RTL and flow files of this commit:

| Figure | Slow | Fast | Row |
|---|---|---|---|
| Setup slack | -0.416 ns | 0.208 ns | missed |
| Hold slack | 0.920 ns | 0.286 ns | met |
| Route violations | 0 | | met |

The run took 10.4 minutes of wall time and 17.5 minutes of CPU time (1021 s user, 30 s system, two threads). Detailed routing took 381 s of it and global routing with its repair 109 s. The design has 1770 instances in a 183 by 183 um die at 41 % utilisation.

At the slow corner the done-to-clk paths meet the 10 ns window with 0.681 ns to spare. The setup miss is the capture on `done`: `parity` reaches the select of the write mux in front of each entry flop 0.64 ns after it changes at the port, through the driver, an input buffer and one clone, the mux takes 0.60 ns and the flop's setup 0.28 ns, against the 0.5 ns that `parity` is stable before `done` plus 0.60 ns of done tree. The fast corner meets it with 0.208 ns.

## Failures met

**Ripple adders in the window.** The first run, with the platform's defaults, missed setup by 3.75 ns at the slow corner on the done-to-clk paths (from an entry through the weighting to `code`). The platform maps adders onto full-adder cells, which ripple through the partial-product tree and the final sum. With `ADDER_MAP_FILE` empty, ABC builds the adders with a Kogge-Stone carry tree, and the miss at the floorplan (wire-load estimates) fell from 5.6 to 1.4 ns. With `SWAP_ARITH_OPERATORS = 1` and `OPENROAD_HIERARCHICAL = 1` the resizer also swaps the multiplier for a faster architecture, and the window then held at the floorplan and after the route (0.681 ns). Two other trials made it worse at the floorplan and were dropped: Yosys's Booth multiplier (`-booth`, 2.2 ns short) and an RTL form that takes the offset of B out of the product, B * scale + (1024 - 32 * scale) in one sum (2.4 ns short).

**Capture of the raw bits.** The select of the entry mux cannot be made faster by the flow, and the first constraints gave `parity` and `r` the same 0.5 ns before `done` as the backend bits. That was tighter than the converter needs. The coarse hold bank holds `r` and `parity` from one handover to the next, and `done` comes only after the amplifier and all six backend trials, so `parity` and `r` are now constrained from 5 ns before `done`, with the backend bits still at 0.5 ns. The logic is unchanged. The rerun (`SIGNOFF_DIR=/tmp/flowrun bash flow/run_flow.sh`, HOME empty, same RTL and flow files) gave setup slack 0.070 ns at the slow corner and 0.419 ns at the fast one, hold slack 0.917 and 0.275 ns, and no route violation.

**ABC's clock period.** The stock flow reads the delay target for ABC from the first `-period` word of the SDC, which here is `$period`, so ABC maps without a target. A trial with `ABC_CLOCK_PERIOD_IN_PS = 5000` gave the same slack at the floorplan, so we left it.

**Empty HOME.** KLayout writes its settings under `HOME`. When `HOME` is empty or not writable, the script points it to `home/` in the run folder.
