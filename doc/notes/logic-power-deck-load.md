# Load time and memory of the gate-level power deck

The first run of scripts/logic_power.py at tt (693 to 715 cells, about 7650 transistors) used 5.8 GB and had not finished loading after 14 minutes.
A scan with chains of sky130_fd_sc_hd__inv_1 showed the cause: with the combined sky130 models every transistor instance gets its own copy of the binned model cards (1000 inverters took 1.35 GB), because the cards depend on instance parameters.
We now copy the kit's spinit into the run folder as .spiceinit (it cut the load time of that scan by about a third), save only the supply current, valid and code0, let the step grow to 0.5 ns between edges, and dropped a trim register that the divider did not need.
The deck still needs about 4.7 GB and several minutes to load, so no more than one of these runs should be started at a time.

Two further failures showed up on the way. A pair of unused divisor bits that Yosys joined with a 0 V source was driven by nothing, which made the matrix singular, so scripts/synth_spice_pins.py now merges such aliases into one net. The parity input of the bench was left unconnected in one run, and ngspice reported a singular matrix at node parity.

## Shorter lead-in

The deck used to start `done` at 155 ns and the data at 195 ns, so the first valid read came at 225 ns and the run went to 350 ns, although the divider is ready after the second rising edge at 75 ns. Both now start 100 ns earlier (`done` at 55 ns, data at 95 ns), which keeps every phase relation: the first even sample is read at 125 ns, the window runs from 140 to 240 ns, and the transient stops at 250 ns. The script now fails if the window would end after the transient. A run of the netlist synthesised at 1097 cells (scratch copies of the deck at tt with `rusage all`, not kept) gave:

| Deck | First valid | Logic power | Newton iterations | Accepted points | User time |
|---|---|---|---|---|---|
| lead-in to 155 ns, stop at 350 ns | 225.28 ns | 0.1149 mW | 4934 | 1057 | 606 s |
| lead-in to 55 ns, stop at 250 ns | 125.28 ns | 0.1142 mW | 3941 | 807 | 474 s |
| the same with `set skywaterpdk` in .spiceinit | 125.28 ns | 0.1142 mW | 3941 | 807 | 357 s |

The first two figures differ by 0.7 %, and the third run gave exactly the second one's figures. Reading the deck and the kit's cells took 140 to 180 s before the operating point in the first two runs and 77 s with `skywaterpdk`, which the script now adds to the kit's settings. Each run needs 6.2 GB. In the power bench at tt (`signoff sim signoff/ardent_pipe.toml power --corner tt`, schematic, before `skywaterpdk`) the logic gave 0.1142 mW and the whole bench 0.4952 mW, and the bench took 8 minutes of wall time, set by the logic run.
