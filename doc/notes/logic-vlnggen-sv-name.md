# vlnggen output name with SystemVerilog sources

The first build of the d_cosim model through `ngspice -b vlnggen ... rtl/output_logic_cosim.sv rtl/output_logic.sv` compiled cleanly but left no `verilated.so` in build/cosim/, and `ls -a` showed a hidden file called `.so` instead.
The vlnggen script takes the base name from the first argument ending in `.v`, and with only `.sv` arguments the name comes out empty.
scripts/build_cosim.sh now renames `.so` (or `verilated.so`) to build/cosim/output_logic_cosim.so and checks that the file exists, because ngspice returns 0 whatever the build did.
