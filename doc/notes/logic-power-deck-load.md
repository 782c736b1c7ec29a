# Load time and memory of the gate-level power deck

The first run of scripts/logic_power.py at tt (693 to 715 cells, about 7650 transistors) used 5.8 GB and had not finished loading after 14 minutes.
A scan with chains of sky130_fd_sc_hd__inv_1 showed the cause: with the combined sky130 models every transistor instance gets its own copy of the binned model cards (1000 inverters took 1.35 GB), because the cards depend on instance parameters.
We now copy the kit's spinit into the run folder as .spiceinit (it cut the load time of that scan by about a third), save only the supply current, valid and code0, let the step grow to 0.5 ns between edges, and dropped a trim register that the divider did not need.
The deck still needs about 4.7 GB and several minutes to load, so no more than one of these runs should be started at a time.

Two further failures showed up on the way. A pair of unused divisor bits that Yosys joined with a 0 V source was driven by nothing, which made the matrix singular, so scripts/synth_spice_pins.py now merges such aliases into one net. The parity input of the bench was left unconnected in one run, and ngspice reported a singular matrix at node parity.
