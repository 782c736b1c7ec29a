* coarse_cdac: one side of the 5-bit coarse array with a redundant trial, split halves
.subckt coarse_cdac top vrefp vrefn a1 a2 a3 a4 a5 a6 b1 b2 b3 b4 b5 b6 vdd vss

* Half A array, bottom plates at vrefp while the control is low
* Every trial is built from one 2.6 um cell (15.1 fF, two per 50 mV unit) so that all
* trial ratios hold at the MIM edge corners.
XCA1 top bota1 sky130_fd_pr__cap_mim_m3_1 w=2.6 l=2.6 m=16 mult=16
XCA2 top bota2 sky130_fd_pr__cap_mim_m3_1 w=2.6 l=2.6 m=8 mult=8
XCA3 top bota3 sky130_fd_pr__cap_mim_m3_1 w=2.6 l=2.6 m=4 mult=4
XCA4 top bota4 sky130_fd_pr__cap_mim_m3_1 w=2.6 l=2.6 m=2 mult=2
XCA5 top bota5 sky130_fd_pr__cap_mim_m3_1 w=2.6 l=2.6
XCA6 top bota6 sky130_fd_pr__cap_mim_m3_1 w=2.6 l=2.6

* Half B array, bottom plates at vrefn while the control is low
XCB1 top botb1 sky130_fd_pr__cap_mim_m3_1 w=2.6 l=2.6 m=16 mult=16
XCB2 top botb2 sky130_fd_pr__cap_mim_m3_1 w=2.6 l=2.6 m=8 mult=8
XCB3 top botb3 sky130_fd_pr__cap_mim_m3_1 w=2.6 l=2.6 m=4 mult=4
XCB4 top botb4 sky130_fd_pr__cap_mim_m3_1 w=2.6 l=2.6 m=2 mult=2
XCB5 top botb5 sky130_fd_pr__cap_mim_m3_1 w=2.6 l=2.6
XCB6 top botb6 sky130_fd_pr__cap_mim_m3_1 w=2.6 l=2.6

* Attenuation cap
* The coarse step is 1.8 V x 2Cu / (64 Cu + Catt + P), so the top plate must be 9/8 of the
* 968 fF array (1089 fF at tt). P is the load that is not MIM and does not follow the cap
* corner: residue amplifier gates (41 fF idle at tt, 36 to 44 fF over the corners), coarse
* comparator, switch junction and Cwtop, about 67 fF in all. It must stay below about 7.5 %
* of the top plate to hold the step within 2 %, which is why the cell grew with the
* amplifier's gates. Catt = 121 fF - P = 54 fF. When the amplifier input changes by x fF,
* change Catt by -x fF (1 fF is about 0.03 um on w and l at this size).
XCATT top vss sky130_fd_pr__cap_mim_m3_1 w=5.05 l=5.05
Cwtop top vss 6f $ wire estimate

* Half A buffers for the two large trials
* They keep the load on the sequencer's trial latch near today's, which would
* otherwise slow the control edge by about 0.1 ns.
XPQ1 abuf1 a1 vdd vdd sky130_fd_pr__pfet_01v8 w=2.4 l=0.15 ad=0.696 as=0.696 pd=5.38 ps=5.38 $ small, so the trial latch sees little more load than before
XNQ1 abuf1 a1 vss vss sky130_fd_pr__nfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98 $ ratio 2 to the PMOS
XPR1 adrv1 abuf1 vdd vdd sky130_fd_pr__pfet_01v8 w=12.1 l=0.15 ad=3.509 as=3.509 pd=24.78 ps=24.78 $ fanout 4
XNR1 adrv1 abuf1 vss vss sky130_fd_pr__nfet_01v8 w=6.05 l=0.15 ad=1.7545 as=1.7545 pd=12.68 ps=12.68 $ fanout 4, drives 44 um of driver gate
XPQ2 abuf2 a2 vdd vdd sky130_fd_pr__pfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98 $ half of trial 1
XNQ2 abuf2 a2 vss vss sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78 $ half of trial 1
XPR2 adrv2 abuf2 vdd vdd sky130_fd_pr__pfet_01v8 w=6.05 l=0.15 ad=1.7545 as=1.7545 pd=12.68 ps=12.68 $ half of trial 1
XNR2 adrv2 abuf2 vss vss sky130_fd_pr__nfet_01v8 w=3.02 l=0.15 ad=0.8758 as=0.8758 pd=6.62 ps=6.62 $ half of trial 1

* Half A drivers
XPA1 bota1 adrv1 vrefp vdd sky130_fd_pr__pfet_01v8 w=29.23 l=0.15 ad=8.4767 as=8.4767 pd=59.04 ps=59.04 $ 1.83 um per cell, 0.31 ns to the redundancy at ss
XNA1 bota1 adrv1 vrefn vss sky130_fd_pr__nfet_01v8 w=14.52 l=0.15 ad=4.2108 as=4.2108 pd=29.62 ps=29.62 $ 0.91 um per cell
XPA2 bota2 adrv2 vrefp vdd sky130_fd_pr__pfet_01v8 w=14.62 l=0.15 ad=4.2398 as=4.2398 pd=29.82 ps=29.82 $ 1.83 um per cell
XNA2 bota2 adrv2 vrefn vss sky130_fd_pr__nfet_01v8 w=7.26 l=0.15 ad=2.1054 as=2.1054 pd=15.1 ps=15.1 $ 0.91 um per cell
XPA3 bota3 a3 vrefp vdd sky130_fd_pr__pfet_01v8 w=7.31 l=0.15 ad=2.1199 as=2.1199 pd=15.2 ps=15.2 $ 1.83 um per cell
XNA3 bota3 a3 vrefn vss sky130_fd_pr__nfet_01v8 w=3.63 l=0.15 ad=1.0527 as=1.0527 pd=7.84 ps=7.84 $ 0.91 um per cell
XPA4 bota4 a4 vrefp vdd sky130_fd_pr__pfet_01v8 w=3.65 l=0.15 ad=1.0585 as=1.0585 pd=7.88 ps=7.88 $ 1.83 um per cell
XNA4 bota4 a4 vrefn vss sky130_fd_pr__nfet_01v8 w=1.81 l=0.15 ad=0.5249 as=0.5249 pd=4.2 ps=4.2 $ 0.91 um per cell
XPA5 bota5 a5 vrefp vdd sky130_fd_pr__pfet_01v8 w=1.83 l=0.15 ad=0.5307 as=0.5307 pd=4.24 ps=4.24 $ 1.83 um per cell
XNA5 bota5 a5 vrefn vss sky130_fd_pr__nfet_01v8 w=0.91 l=0.15 ad=0.2639 as=0.2639 pd=2.4 ps=2.4 $ 0.91 um per cell
XPA6 bota6 a6 vrefp vdd sky130_fd_pr__pfet_01v8 w=1.83 l=0.15 ad=0.5307 as=0.5307 pd=4.24 ps=4.24 $ 1.83 um per cell
XNA6 bota6 a6 vrefn vss sky130_fd_pr__nfet_01v8 w=0.91 l=0.15 ad=0.2639 as=0.2639 pd=2.4 ps=2.4 $ 0.91 um per cell

* Half B polarity inverters
XPI1 bn1 b1 vdd vdd sky130_fd_pr__pfet_01v8 w=7.31 l=0.15 ad=2.1199 as=2.1199 pd=15.2 ps=15.2 $ fanout 4 into the ref inverter
XNI1 bn1 b1 vss vss sky130_fd_pr__nfet_01v8 w=3.65 l=0.15 ad=1.0585 as=1.0585 pd=7.88 ps=7.88 $ fanout 4
XPI2 bn2 b2 vdd vdd sky130_fd_pr__pfet_01v8 w=3.65 l=0.15 ad=1.0585 as=1.0585 pd=7.88 ps=7.88 $ fanout 4 into the ref inverter
XNI2 bn2 b2 vss vss sky130_fd_pr__nfet_01v8 w=1.83 l=0.15 ad=0.5307 as=0.5307 pd=4.24 ps=4.24 $ fanout 4
XPI3 bn3 b3 vdd vdd sky130_fd_pr__pfet_01v8 w=1.83 l=0.15 ad=0.5307 as=0.5307 pd=4.24 ps=4.24 $ fanout 4 into the ref inverter
XNI3 bn3 b3 vss vss sky130_fd_pr__nfet_01v8 w=0.91 l=0.15 ad=0.2639 as=0.2639 pd=2.4 ps=2.4 $ fanout 4
XPI4 bn4 b4 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ small load
XNI4 bn4 b4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
XPI5 bn5 b5 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ small load
XNI5 bn5 b5 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
XPI6 bn6 b6 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ small load
XNI6 bn6 b6 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum

* Half B drivers
XPB1 botb1 bn1 vrefp vdd sky130_fd_pr__pfet_01v8 w=29.23 l=0.15 ad=8.4767 as=8.4767 pd=59.04 ps=59.04 $ 1.83 um per cell
XNB1 botb1 bn1 vrefn vss sky130_fd_pr__nfet_01v8 w=14.52 l=0.15 ad=4.2108 as=4.2108 pd=29.62 ps=29.62 $ 0.91 um per cell
XPB2 botb2 bn2 vrefp vdd sky130_fd_pr__pfet_01v8 w=14.62 l=0.15 ad=4.2398 as=4.2398 pd=29.82 ps=29.82 $ 1.83 um per cell
XNB2 botb2 bn2 vrefn vss sky130_fd_pr__nfet_01v8 w=7.26 l=0.15 ad=2.1054 as=2.1054 pd=15.1 ps=15.1 $ 0.91 um per cell
XPB3 botb3 bn3 vrefp vdd sky130_fd_pr__pfet_01v8 w=7.31 l=0.15 ad=2.1199 as=2.1199 pd=15.2 ps=15.2 $ 1.83 um per cell
XNB3 botb3 bn3 vrefn vss sky130_fd_pr__nfet_01v8 w=3.63 l=0.15 ad=1.0527 as=1.0527 pd=7.84 ps=7.84 $ 0.91 um per cell
XPB4 botb4 bn4 vrefp vdd sky130_fd_pr__pfet_01v8 w=3.65 l=0.15 ad=1.0585 as=1.0585 pd=7.88 ps=7.88 $ 1.83 um per cell
XNB4 botb4 bn4 vrefn vss sky130_fd_pr__nfet_01v8 w=1.81 l=0.15 ad=0.5249 as=0.5249 pd=4.2 ps=4.2 $ 0.91 um per cell
XPB5 botb5 bn5 vrefp vdd sky130_fd_pr__pfet_01v8 w=1.83 l=0.15 ad=0.5307 as=0.5307 pd=4.24 ps=4.24 $ 1.83 um per cell
XNB5 botb5 bn5 vrefn vss sky130_fd_pr__nfet_01v8 w=0.91 l=0.15 ad=0.2639 as=0.2639 pd=2.4 ps=2.4 $ 0.91 um per cell
XPB6 botb6 bn6 vrefp vdd sky130_fd_pr__pfet_01v8 w=1.83 l=0.15 ad=0.5307 as=0.5307 pd=4.24 ps=4.24 $ 1.83 um per cell
XNB6 botb6 bn6 vrefn vss sky130_fd_pr__nfet_01v8 w=0.91 l=0.15 ad=0.2639 as=0.2639 pd=2.4 ps=2.4 $ 0.91 um per cell

* Bottom plate routing
Cwa1 bota1 vss 5f $ wire estimate
Cwb1 botb1 vss 5f $ wire estimate
Cwa2 bota2 vss 2.5f $ wire estimate
Cwb2 botb2 vss 2.5f $ wire estimate

.ends coarse_cdac
