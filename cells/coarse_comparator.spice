* coarse_comparator: StrongARM latch, clk high evaluates
.subckt coarse_comparator inp inn clk outp outn vdd vss

* Tail
XMT tail clk vss vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ sets the integration current

* Input pair
XMIP dip inp tail vss sky130_fd_pr__nfet_01v8 w=10 l=0.6 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ W*L = 6 um2 for 2.4 mV offset sigma
XMIN din inn tail vss sky130_fd_pr__nfet_01v8 w=10 l=0.6 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ W*L = 6 um2 for 2.4 mV offset sigma

* Cross-coupled latch
XMLNN outn outp dip vss sky130_fd_pr__nfet_01v8 w=2 l=0.3 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ l=0.3 halves the short-channel mismatch
XMLNP outp outn din vss sky130_fd_pr__nfet_01v8 w=2 l=0.3 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ l=0.3 halves the short-channel mismatch
XMLPN outn outp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.3 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ l=0.3 for mismatch
XMLPP outp outn vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.3 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ l=0.3 for mismatch

* Precharge
XMRON outn clk vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ resets within the low clock phase
XMROP outp clk vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ resets within the low clock phase
XMRDN dip clk vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ clears the integration nodes, no memory
XMRDP din clk vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ clears the integration nodes, no memory
* Park the tail at vdd during precharge so the input pair is off. A floating tail
* creeps up through the pair and drags the held top plates by about 20 uV/ns.
XMRT tail clk vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ only has to win over subthreshold current

Cwoutp outp vss 3f $ wire estimate
Cwoutn outn vss 3f $ wire estimate

.ends coarse_comparator
