* coarse_cdac: one side of the 5-bit coarse array with a redundant trial, split halves
.subckt coarse_cdac top vrefp vrefn a1 a2 a3 a4 a5 a6 b1 b2 b3 b4 b5 b6 vdd vss

* Half A array, bottom plates at vrefp while the control is low
* The array is built from one half-unit cell (8.4 fF, two per 16.7 fF unit) because a
* smaller odd-shaped cap for trials 5 and 6 missed its ratio by 3 % at the MIM edge corners.
XCA1 top bota1 sky130_fd_pr__cap_mim_m3_1 w=1.89 l=1.89 m=16
XCA2 top bota2 sky130_fd_pr__cap_mim_m3_1 w=1.89 l=1.89 m=8
XCA3 top bota3 sky130_fd_pr__cap_mim_m3_1 w=1.89 l=1.89 m=4
XCA4 top bota4 sky130_fd_pr__cap_mim_m3_1 w=1.89 l=1.89 m=2
XCA5 top bota5 sky130_fd_pr__cap_mim_m3_1 w=1.89 l=1.89
XCA6 top bota6 sky130_fd_pr__cap_mim_m3_1 w=1.89 l=1.89

* Half B array, bottom plates at vrefn while the control is low
XCB1 top botb1 sky130_fd_pr__cap_mim_m3_1 w=1.89 l=1.89 m=16
XCB2 top botb2 sky130_fd_pr__cap_mim_m3_1 w=1.89 l=1.89 m=8
XCB3 top botb3 sky130_fd_pr__cap_mim_m3_1 w=1.89 l=1.89 m=4
XCB4 top botb4 sky130_fd_pr__cap_mim_m3_1 w=1.89 l=1.89 m=2
XCB5 top botb5 sky130_fd_pr__cap_mim_m3_1 w=1.89 l=1.89
XCB6 top botb6 sky130_fd_pr__cap_mim_m3_1 w=1.89 l=1.89

* Attenuation cap
* Scales every trial step by 200/225 so trial 1 moves the top plate by 200 mV. It is
* sized for 25 fF of residue amplifier gates plus the coarse comparator input, the
* bootstrap switch junction and Cwtop. When the amplifier input changes, change this cap
* by the opposite amount (16.4 fF now, and 1 fF is about 0.09 um on w and l).
XCATT top vss sky130_fd_pr__cap_mim_m3_1 w=2.71 l=2.71
Cwtop top vss 5f $ wire estimate

* Half A drivers, ref inverters driven straight from a_k
XPA1 bota1 a1 vrefp vdd sky130_fd_pr__pfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ 2 um per unit, settles 8 units in 0.2 ns
XNA1 bota1 a1 vrefn vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 1 um per unit
XPA2 bota2 a2 vrefp vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 2 um per unit
XNA2 bota2 a2 vrefn vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 1 um per unit
XPA3 bota3 a3 vrefp vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 2 um per unit
XNA3 bota3 a3 vrefn vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 1 um per unit
XPA4 bota4 a4 vrefp vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 2 um per unit
XNA4 bota4 a4 vrefn vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 1 um per unit
XPA5 bota5 a5 vrefp vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 2 um per unit
XNA5 bota5 a5 vrefn vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ 1 um per unit
XPA6 bota6 a6 vrefp vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 2 um per unit
XNA6 bota6 a6 vrefn vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ 1 um per unit

* Half B polarity inverters
XPI1 bn1 b1 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ fanout 4 into the ref inverter
XNI1 bn1 b1 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ fanout 4
XPI2 bn2 b2 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ fanout 4
XNI2 bn2 b2 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ fanout 4
XPI3 bn3 b3 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ fanout 4
XNI3 bn3 b3 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ fanout 4
XPI4 bn4 b4 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ small load
XNI4 bn4 b4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum
XPI5 bn5 b5 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ small load
XNI5 bn5 b5 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum
XPI6 bn6 b6 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ small load
XNI6 bn6 b6 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum

* Half B drivers
XPB1 botb1 bn1 vrefp vdd sky130_fd_pr__pfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ 2 um per unit
XNB1 botb1 bn1 vrefn vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 1 um per unit
XPB2 botb2 bn2 vrefp vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 2 um per unit
XNB2 botb2 bn2 vrefn vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 1 um per unit
XPB3 botb3 bn3 vrefp vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 2 um per unit
XNB3 botb3 bn3 vrefn vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 1 um per unit
XPB4 botb4 bn4 vrefp vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 2 um per unit
XNB4 botb4 bn4 vrefn vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 1 um per unit
XPB5 botb5 bn5 vrefp vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 2 um per unit
XNB5 botb5 bn5 vrefn vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ 1 um per unit
XPB6 botb6 bn6 vrefp vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 2 um per unit
XNB6 botb6 bn6 vrefn vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ 1 um per unit

* Bottom plate routing
Cwa1 bota1 vss 4f $ wire estimate
Cwb1 botb1 vss 4f $ wire estimate
Cwa2 bota2 vss 2f $ wire estimate
Cwb2 botb2 vss 2f $ wire estimate

.ends coarse_cdac
