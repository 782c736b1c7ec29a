* ready_detector: decision and ready from a precharged-high comparator, with a metastability timeout
.subckt ready_detector outp outn clk cp cn rdy rdyb vdd vss

* timeout ramp
* The slow pull-up charges tmr only while clk is high and a strong pull-down clears it as soon as
* clk falls, so every evaluation starts its timeout from zero even at a fast loop rate.
XKN clkb clk vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XKP clkb clk vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XTC tmr clkb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=2.5 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; starved charge, about 3 ns at tt
XTD tmr clkb vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XCT tmr vss sky130_fd_pr__cap_mim_m3_1 w=3 l=3 ; 18 fF sets the timeout with XTC
XS1N tm1 tmr vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XS1P tm1 tmr vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XS2N tm2 tm1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XS2P tm2 tm1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26

* tob = !(clk & tm2)
XO1N tob clk o1 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XO2N o1 tm2 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XO1P tob clk vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XO2P tob tm2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26

* timeout pull on outn
* Once the timeout expires, a comparator that has not decided is tipped towards a positive
* decision. The pull is long and narrow, so it breaks a balance but cannot flip a latch that
* has already resolved (a resolved negative keeps outn at 1.70 V under it at ff), and its twin
* on outp keeps the two output loads equal.
XTIN tmo tob vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XTIP tmo tob vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XTON outn tmo vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; weak against the 2/0.3 latch pfet
XTOD outp vss vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; load twin, always off

* decision nodes, precharged while clk is low
* fpb falls only once outp stands an lvt threshold above outn, and fnb only for the opposite
* sign, so the two never fall together, even while both outputs dip in common or hang near
* balance.
XFPR fpb clk vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XFPD fpb outp outn vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; lvt for the lowest threshold on outp - outn
XFNR fnb clk vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XFND fnb outn outp vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; lvt for the lowest threshold on outn - outp

* cp, cn drive six trial latches
XCPN cp fpb vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XCPP cp fpb vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94
XCNN cn fnb vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XCNP cn fnb vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94

* rdy = !(fpb & fnb), level with cp and cn
XR1N rdy fpb r1 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XR2N r1 fnb vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XR1P rdy fpb vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.365 as=0.365 pd=3.1 ps=3.1
XR2P rdy fnb vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.365 as=0.365 pd=3.1 ps=3.1
XRBN rdyb rdy vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XRBP rdyb rdy vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94

* wire estimates, the decision lines run along six bits
Cwcp cp vss 4f
Cwcn cn vss 4f
Cwr rdy vss 4f
Cwrb rdyb vss 4f
.ends ready_detector
