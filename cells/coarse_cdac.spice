* coarse_cdac: one side of the 5-bit coarse array with a redundant trial, split halves
.subckt coarse_cdac top vrefp vrefn a1 a2 a3 a4 a5 a6 b1 b2 b3 b4 b5 b6 vdd vss

* Half A array, bottom plates at vrefp while the control is low
* Every trial is built from one 2.3 um cell (12.0 fF, two per 50 mV unit) so that all
* trial ratios hold at the MIM edge corners.
XCA1 top bota1 sky130_fd_pr__cap_mim_m3_1 w=2.3 l=2.3 m=16 mult=16
XCA2 top bota2 sky130_fd_pr__cap_mim_m3_1 w=2.3 l=2.3 m=8 mult=8
XCA3 top bota3 sky130_fd_pr__cap_mim_m3_1 w=2.3 l=2.3 m=4 mult=4
XCA4 top bota4 sky130_fd_pr__cap_mim_m3_1 w=2.3 l=2.3 m=2 mult=2
XCA5 top bota5 sky130_fd_pr__cap_mim_m3_1 w=2.3 l=2.3
XCA6 top bota6 sky130_fd_pr__cap_mim_m3_1 w=2.3 l=2.3

* Half B array, bottom plates at vrefn while the control is low
XCB1 top botb1 sky130_fd_pr__cap_mim_m3_1 w=2.3 l=2.3 m=16 mult=16
XCB2 top botb2 sky130_fd_pr__cap_mim_m3_1 w=2.3 l=2.3 m=8 mult=8
XCB3 top botb3 sky130_fd_pr__cap_mim_m3_1 w=2.3 l=2.3 m=4 mult=4
XCB4 top botb4 sky130_fd_pr__cap_mim_m3_1 w=2.3 l=2.3 m=2 mult=2
XCB5 top botb5 sky130_fd_pr__cap_mim_m3_1 w=2.3 l=2.3
XCB6 top botb6 sky130_fd_pr__cap_mim_m3_1 w=2.3 l=2.3

* Attenuation cap
* The coarse step is 1.8 V x 2Cu / (64 Cu + Catt + P), so the top plate must be 9/8 of the
* 768 fF array (864 fF at tt). P is the load that is not MIM and does not follow the cap
* corner: residue amplifier gates (22 fF idle), coarse comparator, switch junction and Cwtop,
* 44 fF in all. It must stay below about 7.5 % of the top plate to hold the step within 2 %.
* Catt = 96 fF - P = 51 fF. When the amplifier input changes by x fF, change Catt by -x fF
* (1 fF is 0.05 um on w and l). For a 40 fF amplifier input use w = l = 4.03.
XCATT top vss sky130_fd_pr__cap_mim_m3_1 w=4.9 l=4.9
Cwtop top vss 6f $ wire estimate

* Half A buffers for the two large trials
* They keep the load on the sequencer's trial latch near today's, which would
* otherwise slow the control edge by about 0.1 ns.
XPQ1 abuf1 a1 vdd vdd sky130_fd_pr__pfet_01v8 w=2.4 l=0.15 ad=0.696 as=0.696 pd=5.38 ps=5.38 $ small, so the trial latch sees little more load than before
XNQ1 abuf1 a1 vss vss sky130_fd_pr__nfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98 $ ratio 2 to the PMOS
XPR1 adrv1 abuf1 vdd vdd sky130_fd_pr__pfet_01v8 w=9.6 l=0.15 ad=2.784 as=2.784 pd=19.78 ps=19.78 $ fanout 4
XNR1 adrv1 abuf1 vss vss sky130_fd_pr__nfet_01v8 w=4.8 l=0.15 ad=1.392 as=1.392 pd=10.18 ps=10.18 $ fanout 4, drives 35 um of driver gate
XPQ2 abuf2 a2 vdd vdd sky130_fd_pr__pfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98 $ half of trial 1
XNQ2 abuf2 a2 vss vss sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78 $ half of trial 1
XPR2 adrv2 abuf2 vdd vdd sky130_fd_pr__pfet_01v8 w=4.8 l=0.15 ad=1.392 as=1.392 pd=10.18 ps=10.18 $ half of trial 1
XNR2 adrv2 abuf2 vss vss sky130_fd_pr__nfet_01v8 w=2.4 l=0.15 ad=0.696 as=0.696 pd=5.38 ps=5.38 $ half of trial 1

* Half A drivers
XPA1 bota1 adrv1 vrefp vdd sky130_fd_pr__pfet_01v8 w=23.2 l=0.15 ad=6.728 as=6.728 pd=46.98 ps=46.98 $ 1.45 um per cell, 0.31 ns to the redundancy at ss
XNA1 bota1 adrv1 vrefn vss sky130_fd_pr__nfet_01v8 w=11.52 l=0.15 ad=3.3408 as=3.3408 pd=23.62 ps=23.62 $ 0.72 um per cell
XPA2 bota2 adrv2 vrefp vdd sky130_fd_pr__pfet_01v8 w=11.6 l=0.15 ad=3.364 as=3.364 pd=23.78 ps=23.78 $ 1.45 um per cell
XNA2 bota2 adrv2 vrefn vss sky130_fd_pr__nfet_01v8 w=5.76 l=0.15 ad=1.6704 as=1.6704 pd=12.1 ps=12.1 $ 0.72 um per cell
XPA3 bota3 a3 vrefp vdd sky130_fd_pr__pfet_01v8 w=5.8 l=0.15 ad=1.682 as=1.682 pd=12.18 ps=12.18 $ 1.45 um per cell
XNA3 bota3 a3 vrefn vss sky130_fd_pr__nfet_01v8 w=2.88 l=0.15 ad=0.8352 as=0.8352 pd=6.34 ps=6.34 $ 0.72 um per cell
XPA4 bota4 a4 vrefp vdd sky130_fd_pr__pfet_01v8 w=2.9 l=0.15 ad=0.841 as=0.841 pd=6.38 ps=6.38 $ 1.45 um per cell
XNA4 bota4 a4 vrefn vss sky130_fd_pr__nfet_01v8 w=1.44 l=0.15 ad=0.4176 as=0.4176 pd=3.46 ps=3.46 $ 0.72 um per cell
XPA5 bota5 a5 vrefp vdd sky130_fd_pr__pfet_01v8 w=1.45 l=0.15 ad=0.4205 as=0.4205 pd=3.48 ps=3.48 $ 1.45 um per cell
XNA5 bota5 a5 vrefn vss sky130_fd_pr__nfet_01v8 w=0.72 l=0.15 ad=0.2088 as=0.2088 pd=2.02 ps=2.02 $ 0.72 um per cell
XPA6 bota6 a6 vrefp vdd sky130_fd_pr__pfet_01v8 w=1.45 l=0.15 ad=0.4205 as=0.4205 pd=3.48 ps=3.48 $ 1.45 um per cell
XNA6 bota6 a6 vrefn vss sky130_fd_pr__nfet_01v8 w=0.72 l=0.15 ad=0.2088 as=0.2088 pd=2.02 ps=2.02 $ 0.72 um per cell

* Half B polarity inverters
XPI1 bn1 b1 vdd vdd sky130_fd_pr__pfet_01v8 w=5.8 l=0.15 ad=1.682 as=1.682 pd=12.18 ps=12.18 $ fanout 4 into the ref inverter
XNI1 bn1 b1 vss vss sky130_fd_pr__nfet_01v8 w=2.9 l=0.15 ad=0.841 as=0.841 pd=6.38 ps=6.38 $ fanout 4
XPI2 bn2 b2 vdd vdd sky130_fd_pr__pfet_01v8 w=2.9 l=0.15 ad=0.841 as=0.841 pd=6.38 ps=6.38 $ fanout 4 into the ref inverter
XNI2 bn2 b2 vss vss sky130_fd_pr__nfet_01v8 w=1.45 l=0.15 ad=0.4205 as=0.4205 pd=3.48 ps=3.48 $ fanout 4
XPI3 bn3 b3 vdd vdd sky130_fd_pr__pfet_01v8 w=1.45 l=0.15 ad=0.4205 as=0.4205 pd=3.48 ps=3.48 $ fanout 4 into the ref inverter
XNI3 bn3 b3 vss vss sky130_fd_pr__nfet_01v8 w=0.72 l=0.15 ad=0.2088 as=0.2088 pd=2.02 ps=2.02 $ fanout 4
XPI4 bn4 b4 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ small load
XNI4 bn4 b4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
XPI5 bn5 b5 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ small load
XNI5 bn5 b5 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
XPI6 bn6 b6 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ small load
XNI6 bn6 b6 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum

* Half B drivers
XPB1 botb1 bn1 vrefp vdd sky130_fd_pr__pfet_01v8 w=23.2 l=0.15 ad=6.728 as=6.728 pd=46.98 ps=46.98 $ 1.45 um per cell
XNB1 botb1 bn1 vrefn vss sky130_fd_pr__nfet_01v8 w=11.52 l=0.15 ad=3.3408 as=3.3408 pd=23.62 ps=23.62 $ 0.72 um per cell
XPB2 botb2 bn2 vrefp vdd sky130_fd_pr__pfet_01v8 w=11.6 l=0.15 ad=3.364 as=3.364 pd=23.78 ps=23.78 $ 1.45 um per cell
XNB2 botb2 bn2 vrefn vss sky130_fd_pr__nfet_01v8 w=5.76 l=0.15 ad=1.6704 as=1.6704 pd=12.1 ps=12.1 $ 0.72 um per cell
XPB3 botb3 bn3 vrefp vdd sky130_fd_pr__pfet_01v8 w=5.8 l=0.15 ad=1.682 as=1.682 pd=12.18 ps=12.18 $ 1.45 um per cell
XNB3 botb3 bn3 vrefn vss sky130_fd_pr__nfet_01v8 w=2.88 l=0.15 ad=0.8352 as=0.8352 pd=6.34 ps=6.34 $ 0.72 um per cell
XPB4 botb4 bn4 vrefp vdd sky130_fd_pr__pfet_01v8 w=2.9 l=0.15 ad=0.841 as=0.841 pd=6.38 ps=6.38 $ 1.45 um per cell
XNB4 botb4 bn4 vrefn vss sky130_fd_pr__nfet_01v8 w=1.44 l=0.15 ad=0.4176 as=0.4176 pd=3.46 ps=3.46 $ 0.72 um per cell
XPB5 botb5 bn5 vrefp vdd sky130_fd_pr__pfet_01v8 w=1.45 l=0.15 ad=0.4205 as=0.4205 pd=3.48 ps=3.48 $ 1.45 um per cell
XNB5 botb5 bn5 vrefn vss sky130_fd_pr__nfet_01v8 w=0.72 l=0.15 ad=0.2088 as=0.2088 pd=2.02 ps=2.02 $ 0.72 um per cell
XPB6 botb6 bn6 vrefp vdd sky130_fd_pr__pfet_01v8 w=1.45 l=0.15 ad=0.4205 as=0.4205 pd=3.48 ps=3.48 $ 1.45 um per cell
XNB6 botb6 bn6 vrefn vss sky130_fd_pr__nfet_01v8 w=0.72 l=0.15 ad=0.2088 as=0.2088 pd=2.02 ps=2.02 $ 0.72 um per cell

* Bottom plate routing
Cwa1 bota1 vss 5f $ wire estimate
Cwb1 botb1 vss 5f $ wire estimate
Cwa2 bota2 vss 2.5f $ wire estimate
Cwb2 botb2 vss 2.5f $ wire estimate

.ends coarse_cdac
