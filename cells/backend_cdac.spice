* backend_cdac: one side of the 6-bit backend array, 6.25 mV per unit step
.subckt backend_cdac top vrefp vrefn a1 a2 a3 a4 a5 b1 b2 b3 b4 b5 vdd vss

* scaling, so one unit is 1/144 of the top plate including its parasitics
XCs top vss sky130_fd_pr__cap_mim_m3_1 w=1 l=1 m=74 mult=74 $ tuned against the measured step
Cwtop top vss 3f $ wire estimate

* weight 16
XCa1 top ba1 sky130_fd_pr__cap_mim_m3_1 w=1 l=1 m=16 mult=16 $ 16 units
XCb1 top bb1 sky130_fd_pr__cap_mim_m3_1 w=1 l=1 m=16 mult=16 $ 16 units
XMa1p ba1 a1 vrefp vdd sky130_fd_pr__pfet_01v8 w=2.4 l=0.15 ad=0.696 as=0.696 pd=5.38 ps=5.38 $ settles 42 fF to 1 % in 0.4 ns
XMa1n ba1 a1 vrefn vss sky130_fd_pr__nfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98 $ same strength as XMa1p
XMi1n nb1 b1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
XMi1p nb1 b1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum
XMb1p bb1 nb1 vrefp vdd sky130_fd_pr__pfet_01v8 w=2.4 l=0.15 ad=0.696 as=0.696 pd=5.38 ps=5.38 $ matches XMa1p
XMb1n bb1 nb1 vrefn vss sky130_fd_pr__nfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98 $ matches XMa1n

* weight 8
XCa2 top ba2 sky130_fd_pr__cap_mim_m3_1 w=1 l=1 m=8 mult=8 $ 8 units
XCb2 top bb2 sky130_fd_pr__cap_mim_m3_1 w=1 l=1 m=8 mult=8 $ 8 units
XMa2p ba2 a2 vrefp vdd sky130_fd_pr__pfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98 $ half of weight 16
XMa2n ba2 a2 vrefn vss sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78 $ half of weight 16
XMi2n nb2 b2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
XMi2p nb2 b2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum
XMb2p bb2 nb2 vrefp vdd sky130_fd_pr__pfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98 $ matches XMa2p
XMb2n bb2 nb2 vrefn vss sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78 $ matches XMa2n

* weight 4
XCa3 top ba3 sky130_fd_pr__cap_mim_m3_1 w=1 l=1 m=4 mult=4 $ 4 units
XCb3 top bb3 sky130_fd_pr__cap_mim_m3_1 w=1 l=1 m=4 mult=4 $ 4 units
XMa3p ba3 a3 vrefp vdd sky130_fd_pr__pfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78 $ quarter of weight 16
XMa3n ba3 a3 vrefn vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
XMi3n nb3 b3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
XMi3p nb3 b3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum
XMb3p bb3 nb3 vrefp vdd sky130_fd_pr__pfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78 $ matches XMa3p
XMb3n bb3 nb3 vrefn vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum

* weight 2
XCa4 top ba4 sky130_fd_pr__cap_mim_m3_1 w=1 l=1 m=2 mult=2 $ 2 units
XCb4 top bb4 sky130_fd_pr__cap_mim_m3_1 w=1 l=1 m=2 mult=2 $ 2 units
XMa4p ba4 a4 vrefp vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
XMa4n ba4 a4 vrefn vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
XMi4n nb4 b4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
XMi4p nb4 b4 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum
XMb4p bb4 nb4 vrefp vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
XMb4n bb4 nb4 vrefn vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum

* weight 1
XCa5 top ba5 sky130_fd_pr__cap_mim_m3_1 w=1 l=1 $ 1 unit
XCb5 top bb5 sky130_fd_pr__cap_mim_m3_1 w=1 l=1 $ 1 unit
XMa5p ba5 a5 vrefp vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
XMa5n ba5 a5 vrefn vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
XMi5n nb5 b5 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
XMi5p nb5 b5 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum
XMb5p bb5 nb5 vrefp vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
XMb5n bb5 nb5 vrefn vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum

.ends backend_cdac
