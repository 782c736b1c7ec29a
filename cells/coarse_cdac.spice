* coarse_cdac: one side of the 5-bit coarse array with a redundant trial, split halves
.subckt coarse_cdac top vrefp vrefn a1 a2 a3 a4 a5 a6 b1 b2 b3 b4 b5 b6 vdd vss

* Half A array, bottom plates at vrefp while the control is low
* Every trial is built from one 2.9 um cell (18.6 fF, two per 50 mV unit) so that all
* trial ratios hold at the MIM edge corners.
XCA1 top bota1 sky130_fd_pr__cap_mim_m3_1 w=2.9 l=2.9 m=16 mult=16
XCA2 top bota2 sky130_fd_pr__cap_mim_m3_1 w=2.9 l=2.9 m=8 mult=8
XCA3 top bota3 sky130_fd_pr__cap_mim_m3_1 w=2.9 l=2.9 m=4 mult=4
XCA4 top bota4 sky130_fd_pr__cap_mim_m3_1 w=2.9 l=2.9 m=2 mult=2
XCA5 top bota5 sky130_fd_pr__cap_mim_m3_1 w=2.9 l=2.9
XCA6 top bota6 sky130_fd_pr__cap_mim_m3_1 w=2.9 l=2.9

* Half B array, bottom plates at vrefn while the control is low
XCB1 top botb1 sky130_fd_pr__cap_mim_m3_1 w=2.9 l=2.9 m=16 mult=16
XCB2 top botb2 sky130_fd_pr__cap_mim_m3_1 w=2.9 l=2.9 m=8 mult=8
XCB3 top botb3 sky130_fd_pr__cap_mim_m3_1 w=2.9 l=2.9 m=4 mult=4
XCB4 top botb4 sky130_fd_pr__cap_mim_m3_1 w=2.9 l=2.9 m=2 mult=2
XCB5 top botb5 sky130_fd_pr__cap_mim_m3_1 w=2.9 l=2.9
XCB6 top botb6 sky130_fd_pr__cap_mim_m3_1 w=2.9 l=2.9

* Attenuation cap
* The coarse step is 1.8 V x 2Cu / (64 Cu + Catt + P), so the top plate must be 9/8 of the
* 1191 fF array (1340 fF at tt). P is the load that is not MIM and does not follow the cap
* corner: residue amplifier gates (41 fF idle at tt, 36 to 44 fF over the corners) and the
* drawn core's input wiring (about 30 fF), coarse comparator, switch junction and Cwtop,
* 93 to 99 fF over the corners (solved from the overrange bench's step). It must stay
* below about 7.5 % of the top plate to hold the step within 2 %, which is why the cell
* grew from 2.6 um when the core was drawn, with every driver 1.23 times wider. Catt =
* 149 fF - P = 52 fF. When the amplifier input changes by x fF, change Catt by -x fF
* (1 fF is about 0.05 um on w and l at this size).
XCATT top vss sky130_fd_pr__cap_mim_m3_1 w=4.92 l=4.92
Cwtop top vss 6f $ wire estimate

* Half A buffers for the two large trials
* They keep the load on the sequencer's trial latch near today's, which would
* otherwise slow the control edge by about 0.1 ns.
XPQ1 abuf1 a1 vdd vdd sky130_fd_pr__pfet_01v8 w=2.95 l=0.15 ad=0.8555 as=0.8555 pd=6.48 ps=6.48 $ small, so the trial latch sees little more load than before
XNQ1 abuf1 a1 vss vss sky130_fd_pr__nfet_01v8 w=1.48 l=0.15 ad=0.4292 as=0.4292 pd=3.54 ps=3.54 $ ratio 2 to the PMOS
XPR1 adrv1 abuf1 vdd vdd sky130_fd_pr__pfet_01v8 w=14.88 l=0.15 ad=4.3152 as=4.3152 pd=30.34 ps=30.34 $ fanout 4
XNR1 adrv1 abuf1 vss vss sky130_fd_pr__nfet_01v8 w=7.44 l=0.15 ad=2.1576 as=2.1576 pd=15.46 ps=15.46 $ fanout 4, drives 44 um of driver gate
XPQ2 abuf2 a2 vdd vdd sky130_fd_pr__pfet_01v8 w=1.48 l=0.15 ad=0.4292 as=0.4292 pd=3.54 ps=3.54 $ half of trial 1
XNQ2 abuf2 a2 vss vss sky130_fd_pr__nfet_01v8 w=0.74 l=0.15 ad=0.2146 as=0.2146 pd=2.06 ps=2.06 $ half of trial 1
XPR2 adrv2 abuf2 vdd vdd sky130_fd_pr__pfet_01v8 w=7.44 l=0.15 ad=2.1576 as=2.1576 pd=15.46 ps=15.46 $ half of trial 1
XNR2 adrv2 abuf2 vss vss sky130_fd_pr__nfet_01v8 w=3.71 l=0.15 ad=1.0759 as=1.0759 pd=8.0 ps=8.0 $ half of trial 1

* Half A drivers
XPA1 bota1 adrv1 vrefp vdd sky130_fd_pr__pfet_01v8 w=35.95 l=0.15 ad=10.4255 as=10.4255 pd=72.48 ps=72.48 $ 2.25 um per cell, 0.31 ns to the redundancy at ss
XNA1 bota1 adrv1 vrefn vss sky130_fd_pr__nfet_01v8 w=17.86 l=0.15 ad=5.1794 as=5.1794 pd=36.3 ps=36.3 $ 1.12 um per cell
XPA2 bota2 adrv2 vrefp vdd sky130_fd_pr__pfet_01v8 w=17.98 l=0.15 ad=5.2142 as=5.2142 pd=36.54 ps=36.54 $ 2.25 um per cell
XNA2 bota2 adrv2 vrefn vss sky130_fd_pr__nfet_01v8 w=8.93 l=0.15 ad=2.5897 as=2.5897 pd=18.44 ps=18.44 $ 1.12 um per cell
XPA3 bota3 a3 vrefp vdd sky130_fd_pr__pfet_01v8 w=8.99 l=0.15 ad=2.6071 as=2.6071 pd=18.56 ps=18.56 $ 2.25 um per cell
XNA3 bota3 a3 vrefn vss sky130_fd_pr__nfet_01v8 w=4.46 l=0.15 ad=1.2934 as=1.2934 pd=9.5 ps=9.5 $ 1.12 um per cell
XPA4 bota4 a4 vrefp vdd sky130_fd_pr__pfet_01v8 w=4.49 l=0.15 ad=1.3021 as=1.3021 pd=9.56 ps=9.56 $ 2.25 um per cell
XNA4 bota4 a4 vrefn vss sky130_fd_pr__nfet_01v8 w=2.23 l=0.15 ad=0.6467 as=0.6467 pd=5.04 ps=5.04 $ 1.12 um per cell
XPA5 bota5 a5 vrefp vdd sky130_fd_pr__pfet_01v8 w=2.25 l=0.15 ad=0.6525 as=0.6525 pd=5.08 ps=5.08 $ 2.25 um per cell
XNA5 bota5 a5 vrefn vss sky130_fd_pr__nfet_01v8 w=1.12 l=0.15 ad=0.3248 as=0.3248 pd=2.82 ps=2.82 $ 1.12 um per cell
XPA6 bota6 a6 vrefp vdd sky130_fd_pr__pfet_01v8 w=2.25 l=0.15 ad=0.6525 as=0.6525 pd=5.08 ps=5.08 $ 2.25 um per cell
XNA6 bota6 a6 vrefn vss sky130_fd_pr__nfet_01v8 w=1.12 l=0.15 ad=0.3248 as=0.3248 pd=2.82 ps=2.82 $ 1.12 um per cell

* Half B polarity inverters
XPI1 bn1 b1 vdd vdd sky130_fd_pr__pfet_01v8 w=8.99 l=0.15 ad=2.6071 as=2.6071 pd=18.56 ps=18.56 $ fanout 4 into the ref inverter
XNI1 bn1 b1 vss vss sky130_fd_pr__nfet_01v8 w=4.49 l=0.15 ad=1.3021 as=1.3021 pd=9.56 ps=9.56 $ fanout 4
XPI2 bn2 b2 vdd vdd sky130_fd_pr__pfet_01v8 w=4.49 l=0.15 ad=1.3021 as=1.3021 pd=9.56 ps=9.56 $ fanout 4 into the ref inverter
XNI2 bn2 b2 vss vss sky130_fd_pr__nfet_01v8 w=2.25 l=0.15 ad=0.6525 as=0.6525 pd=5.08 ps=5.08 $ fanout 4
XPI3 bn3 b3 vdd vdd sky130_fd_pr__pfet_01v8 w=2.25 l=0.15 ad=0.6525 as=0.6525 pd=5.08 ps=5.08 $ fanout 4 into the ref inverter
XNI3 bn3 b3 vss vss sky130_fd_pr__nfet_01v8 w=1.12 l=0.15 ad=0.3248 as=0.3248 pd=2.82 ps=2.82 $ fanout 4
XPI4 bn4 b4 vdd vdd sky130_fd_pr__pfet_01v8 w=1.03 l=0.15 ad=0.2987 as=0.2987 pd=2.64 ps=2.64 $ small load
XNI4 bn4 b4 vss vss sky130_fd_pr__nfet_01v8 w=0.52 l=0.15 ad=0.1508 as=0.1508 pd=1.62 ps=1.62 $ minimum
XPI5 bn5 b5 vdd vdd sky130_fd_pr__pfet_01v8 w=1.03 l=0.15 ad=0.2987 as=0.2987 pd=2.64 ps=2.64 $ small load
XNI5 bn5 b5 vss vss sky130_fd_pr__nfet_01v8 w=0.52 l=0.15 ad=0.1508 as=0.1508 pd=1.62 ps=1.62 $ minimum
XPI6 bn6 b6 vdd vdd sky130_fd_pr__pfet_01v8 w=1.03 l=0.15 ad=0.2987 as=0.2987 pd=2.64 ps=2.64 $ small load
XNI6 bn6 b6 vss vss sky130_fd_pr__nfet_01v8 w=0.52 l=0.15 ad=0.1508 as=0.1508 pd=1.62 ps=1.62 $ minimum

* Half B drivers
XPB1 botb1 bn1 vrefp vdd sky130_fd_pr__pfet_01v8 w=35.95 l=0.15 ad=10.4255 as=10.4255 pd=72.48 ps=72.48 $ 2.25 um per cell
XNB1 botb1 bn1 vrefn vss sky130_fd_pr__nfet_01v8 w=17.86 l=0.15 ad=5.1794 as=5.1794 pd=36.3 ps=36.3 $ 1.12 um per cell
XPB2 botb2 bn2 vrefp vdd sky130_fd_pr__pfet_01v8 w=17.98 l=0.15 ad=5.2142 as=5.2142 pd=36.54 ps=36.54 $ 2.25 um per cell
XNB2 botb2 bn2 vrefn vss sky130_fd_pr__nfet_01v8 w=8.93 l=0.15 ad=2.5897 as=2.5897 pd=18.44 ps=18.44 $ 1.12 um per cell
XPB3 botb3 bn3 vrefp vdd sky130_fd_pr__pfet_01v8 w=8.99 l=0.15 ad=2.6071 as=2.6071 pd=18.56 ps=18.56 $ 2.25 um per cell
XNB3 botb3 bn3 vrefn vss sky130_fd_pr__nfet_01v8 w=4.46 l=0.15 ad=1.2934 as=1.2934 pd=9.5 ps=9.5 $ 1.12 um per cell
XPB4 botb4 bn4 vrefp vdd sky130_fd_pr__pfet_01v8 w=4.49 l=0.15 ad=1.3021 as=1.3021 pd=9.56 ps=9.56 $ 2.25 um per cell
XNB4 botb4 bn4 vrefn vss sky130_fd_pr__nfet_01v8 w=2.23 l=0.15 ad=0.6467 as=0.6467 pd=5.04 ps=5.04 $ 1.12 um per cell
XPB5 botb5 bn5 vrefp vdd sky130_fd_pr__pfet_01v8 w=2.25 l=0.15 ad=0.6525 as=0.6525 pd=5.08 ps=5.08 $ 2.25 um per cell
XNB5 botb5 bn5 vrefn vss sky130_fd_pr__nfet_01v8 w=1.12 l=0.15 ad=0.3248 as=0.3248 pd=2.82 ps=2.82 $ 1.12 um per cell
XPB6 botb6 bn6 vrefp vdd sky130_fd_pr__pfet_01v8 w=2.25 l=0.15 ad=0.6525 as=0.6525 pd=5.08 ps=5.08 $ 2.25 um per cell
XNB6 botb6 bn6 vrefn vss sky130_fd_pr__nfet_01v8 w=1.12 l=0.15 ad=0.3248 as=0.3248 pd=2.82 ps=2.82 $ 1.12 um per cell

* Bottom plate routing
Cwa1 bota1 vss 5f $ wire estimate
Cwb1 botb1 vss 5f $ wire estimate
Cwa2 bota2 vss 2.5f $ wire estimate
Cwb2 botb2 vss 2.5f $ wire estimate

.ends coarse_cdac
