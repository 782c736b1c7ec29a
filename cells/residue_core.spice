* residue_core: floating-inverter residue amplifier (x8) and backend comparator
*
* Each inverter source sits on a degeneration capacitor, and the far plates meet at a
* floating 5 pF reservoir, so the same charge passes the nfet and the pfet and the output
* common mode stays near vcm. The differential charge on btp/btn heads for
* (Cdn + Cdp) x (cinp - cinn), so the gain is a MIM unit ratio (four 840-unit capacitors
* against the 144-unit backend plate) times the share settled when done comes. The
* capacitor corner cancels in the ratio.
*
* Why the gain holds over process, supply and temperature: the share left unsettled goes
* as (I_done/I_0)^k with k about 0.7, where I_0 is the loop current early in the
* amplification, because one transconductance sets both the decay of the loop current and
* the differential settling. Done therefore fires when the loop current, seen through
* two cascoded 1/23 replicas, has fallen to 1/K of its own value at an instant about
* 1 ns after the handover, and not at a fixed current. Process, supply and temperature
* move I_0 and I_done together, so the settled share stays put. K is a ratio of MIM units
* times a step of n UT ln 13 from a static pair of lvt diodes of the same kind as the
* replica diodes, and the comparison is auto-zeroed at that instant, so its offset is
* stored and not compared. The step is applied from low-impedance copies of the pair and
* only trimmed from the pair itself, so repeated handovers do not pump it down. The cascode string gives the input nfets about 0.2 V of drain
* voltage at 1.71 V and 85 C; at ff the gain is held by the output headroom, not by the
* settling, and a later done would gain little there.
* The drawn core (layout/residue_core.tcl) still has the fixed-current detector this
* replaced, and is not what the converter simulates (see the note on the drawn core).
* The sources idle at the rails with the cascodes off, because mid-rail switches cannot
* clear the degeneration capacitors at ss.
.subckt residue_core cinp cinn btp btn amp done bclk boutp boutn vcm vdd vss

* input inverters, bodies tied to their own sources
XMna dna cinp sna sna sky130_fd_pr__nfet_01v8_lvt w=12.8 l=0.15 ad=3.712 as=3.712 pd=26.18 ps=26.18 $ twice the first cut, the nfet limits the loop current at tt
XMpa dpa cinp spa spa sky130_fd_pr__pfet_01v8 w=19 l=0.15 ad=5.51 as=5.51 pd=38.58 ps=38.58 $ with XMna about 40 fF on the plate while idle
XMnb dnb cinn snb snb sky130_fd_pr__nfet_01v8_lvt w=12.8 l=0.15 ad=3.712 as=3.712 pd=26.18 ps=26.18 $ matches XMna
XMpb dpb cinn spb spb sky130_fd_pr__pfet_01v8 w=19 l=0.15 ad=5.51 as=5.51 pd=38.58 ps=38.58 $ matches XMpa

* cascodes
* The gates are pulled to the rails outside amplification, which stops the idle current
* through the clamped inverters and isolates the held outputs from the next tracking.
XMcna btn gcn dna vss sky130_fd_pr__nfet_01v8_lvt w=9.6 l=0.15 ad=2.784 as=2.784 pd=19.78 ps=19.78 $ wider than the input pair would cost headroom at ff
XMcpa btn gcp dpa vdd sky130_fd_pr__pfet_01v8 w=19 l=0.15 ad=5.51 as=5.51 pd=38.58 ps=38.58 $ same width as the input pfet
XMcnb btp gcn dnb vss sky130_fd_pr__nfet_01v8_lvt w=9.6 l=0.15 ad=2.784 as=2.784 pd=19.78 ps=19.78 $ matches XMcna
XMcpb btp gcp dpb vdd sky130_fd_pr__pfet_01v8 w=19 l=0.15 ad=5.51 as=5.51 pd=38.58 ps=38.58 $ matches XMcpa

* cascode bias
XRb1 vdd gbn vss sky130_fd_pr__res_high_po_0p35 l=50 $ gbn at 2/3 vdd, for the input nfets' drain voltage when hot at low supply; higher cost ff its INL in the screens
XRb2 gbn gbp vss sky130_fd_pr__res_high_po_0p35 l=58 $ middle of the string
XRb3 gbp vss vss sky130_fd_pr__res_high_po_0p35 l=42 $ sets gbp at 0.28 vdd
XCgbn gbn vss sky130_fd_pr__cap_mim_m3_1 w=35 l=35 $ 2.5 pF, against about 100 fF of drawn cascode gates and wiring that the switch connects
XCgbp gbp vss sky130_fd_pr__cap_mim_m3_1 w=35 l=35 $ same as XCgbn
XMgn gcn enb gbn vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ passes the upper bias
XMgnn gcn en gbn vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ with XMgn a transmission gate, fast at ss
XMgno gcn enb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ turns the nfet cascodes off
XMgp gcp en gbp vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ passes the lower bias
XMgpo gcp en vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ turns the pfet cascodes off

* degeneration capacitors, built from the backend unit
* Bottom plates go to nb and to the pfet sources, which keeps their substrate capacitance
* off pt and balances the common-mode charge of the two halves.
XCdna sna nb sky130_fd_pr__cap_mim_m3_1 w=1 l=1 m=840 mult=840 $ 2.2 pF, sets the gain with the other three
XCdnb snb nb sky130_fd_pr__cap_mim_m3_1 w=1 l=1 m=840 mult=840 $ matches XCdna
XCdpa pt spa sky130_fd_pr__cap_mim_m3_1 w=1 l=1 m=840 mult=840 $ equal to XCdna, so both halves settle alike
XCdpb pt spb sky130_fd_pr__cap_mim_m3_1 w=1 l=1 m=840 mult=840 $ matches XCdpa

* balance for the pfet side parasitics
XCbna sna vss sky130_fd_pr__cap_mim_m3_1 w=2.3 l=2.3 $ 12 fF balances the pfet side junctions, gate charge and replicas, else the outputs drift 0.05 V
XCbnb snb vss sky130_fd_pr__cap_mim_m3_1 w=2.3 l=2.3 $ matches XCbna

* reservoir
XCres nb pt sky130_fd_pr__cap_mim_m3_1 w=50 l=50 $ 5.2 pF, large against the degeneration caps so the tail keeps settling; bottom on pt, which hardly moves

* idle clamps to the rails
XMclsa sna ampb vss vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ clears 2.2 pF well within a 5 ns idle
XMclsb snb ampb vss vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ matches XMclsa
XMclnb nb ampb vss vss sky130_fd_pr__nfet_01v8 w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ carries both nfet capacitors and the reservoir
XMclpa spa ampd vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ same strength as XMclsa
XMclpb spb ampd vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ matches XMclpa
XMclpt pt ampd vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=0.15 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ carries both pfet capacitors and the reservoir

* output reset
XMzpn btp ampb vcm vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ resets 390 fF within the 3 ns shortest idle with XMzpp
XMzpp btp ampd vcm vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ covers the upper half of the output range
XMznn btn ampb vcm vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ matches XMzpn
XMznp btn ampd vcm vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ matches XMzpp
XMzeq btp ampb btn vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ equalizes the plates, which sets the memory at ss

* done on a current ratio
* The replicas share gate and source with the input pfets and have cascodes on gcp, so
* their drains follow the loop's and they stay 1/23 slices through the amplification.
XMra rda cinp spa spa sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ a 1/23 slice of XMpa; larger slices pull the output common mode down and cost ff its gain
XMrb rdb cinn spb spb sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ matches XMra
XMrca da gcp rda vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ cascode, same size as the replica
XMrcb db gcp rdb vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ matches XMrca
XMda da da vss vss sky130_fd_pr__nfet_01v8_lvt w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ log of the replica current; wide, as the replica peaks near 55 uA at ff
XMdb db db vss vss sky130_fd_pr__nfet_01v8_lvt w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ matches XMda
XMwa da amp vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ keeps the diode warm between handovers
XMwb db amp vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ matches XMwa
* Both diodes couple onto x1 through equal capacitors, so x1 follows the mean of their
* voltages, the log of the geometric mean of the two currents, and not the input.
XCva da x1 sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5 m=2 mult=2 $ two units of the step's unit cell, so K does not move with the capacitor corner
XCvb db x1 sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5 m=2 mult=2 $ matches XCva
XMq1n q1 ampd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=6 $ delay chain from ampd, six times minimum, which took the move of done with 60 fF on q3, q5, q6 or q8 under 0.2 ns at ss; the first two stages are long and set most of the delay to the first release
XMq1p q1 ampd vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=6 $ with its nfet
XMq2n q2 q1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=6 $ same as the stage before
XMq2p q2 q1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=6 $ with its nfet
XMq3n q3 q2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=6 $ the later stages are shorter, one release every two stages
XMq3p q3 q2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=6 $ with its nfet
XMq4n q4 q3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=6 $ same as the stage before
XMq4p q4 q3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=6 $ with its nfet
XMq5n q5 q4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=6 $ same as the stage before
XMq5p q5 q4 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=6 $ with its nfet
XMq6n q6 q5 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=6 $ same as the stage before
XMq6p q6 q5 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=6 $ with its nfet
XMq7n q7 q6 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=6 $ same as the stage before
XMq7p q7 q6 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=6 $ with its nfet
XMq8n q8 q7 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=6 $ same as the stage before
XMq8p q8 q7 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=6 $ with its nfet
XMq9n q9 q8 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=6 $ same as the stage before
XMq9p q9 q8 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=6 $ with its nfet
XMq10n q10 q9 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=6 $ same as the stage before
XMq10p q10 q9 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=6 $ with its nfet
XMq11n q11 q10 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=6 $ same as the stage before
XMq11p q11 q10 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=6 $ with its nfet
XMq12n q12 q11 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=6 $ same as the stage before
XMq12p q12 q11 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=6 $ with its nfet
XMq13n q13 q12 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=6 $ same as the stage before
XMq13p q13 q12 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=6 $ with its nfet
XMq14n q14 q13 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=6 $ same as the stage before
XMq14p q14 q13 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=6 $ with its nfet
XMq15n q15 q14 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=6 $ same as the stage before
XMq15p q15 q14 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=6 $ with its nfet
XMq16n q16 q15 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=6 $ last stage, ends the coarse copy's window on g8c
XMq16p q16 q15 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=6 $ with its nfet
* step of n UT ln 13 from two static lvt diodes on equal currents
XMg1s g1 gbp vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=4 $ four units, 1.2 uA at the ss corner, so g1 recovers the fall of x1 between handovers
XMg8s g8 gbp vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=4 $ matches XMg1s
XMg1 g1 g1 vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=4 $ four units, so the pair stays in weak inversion at four times the current
XMg8 g8 g8 vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=52 $ thirteen times XMg1, so g1 - g8 = n UT ln 13; 16 gave done 4 ns later at ss
XCg1 g1 vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10 $ 0.2 pF, so the step's charge does not pull g1 down
XCg8 g8 vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10 $ same as XCg1
* low-impedance copies of the pair, which deliver the step's charge
XMg1cs g1c gbp vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=4 $ same as XMg1s
XMg8cs g8c gbp vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=4 $ same as XMg8s
XMg1c g1c g1c vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=4 $ same as XMg1
XMg8c g8c g8c vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=52 $ same as XMg8
XCg1c g1c vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10 $ 0.2 pF, as XCg1
XCg8c g8c vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10 $ same as XCg1c
* kst moves to g1c and then to g1 at the step, and back to g8c and then to g8 at the
* return. Every move between two nodes carries XCk's charge from the higher to the lower,
* so the copies take it and the pair only sees what x1 moves in between.
XMkc1 kst q8 k1n vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ onto g1c from q8 rising until q13 falls; twice minimum to settle within the window
XMkc1b k1n q13 g1c vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ same as XMkc1
XMkc8 kst q13 k8n vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ onto g8c at the return, from q13 rising until q16 falls
XMkc8b k8n q16 g8c vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ same as XMkc8
XMkl kst q7 kln vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ onto g8 at the return from q15 rising, after the copy; minimum, it only trims
XMkl2 kln q15 g8 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ same as XMkl
XMkh kst q12 g1 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ onto g1 from q12, after the copy has delivered the step
XCk kst x1 sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5 m=4 mult=4 $ four units against the four of XCva and XCvb, so x1 must fall by the whole step
* three auto-zeroed inverter stages, released one after the other
XMi1n y1 x1 vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ lvt, so the threshold sits near 0.7 V, where the zeroing nfet conducts at ss
XMi1p y1 x1 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ gain of the stage at its threshold
XMaz1 x1 q3 y1 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ zeroes stage 1 until q3 falls; regular vt, as lvt leaked tens of mV off x1 in 15 ns in the screens
XC2 y1 x2 sky130_fd_pr__cap_mim_m3_1 w=2 l=2 $ couples stage 1 to stage 2
XMi2n y2 x2 vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ same as XMi1n
XMi2p y2 x2 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ same as XMi1p
XMaz2 x2 q5 y2 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ released after stage 1, absorbing its release step
XC3 y2 x3 sky130_fd_pr__cap_mim_m3_1 w=2 l=2 $ couples stage 2 to stage 3
XMi3n y3 x3 vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ same as XMi1n
XMi3p y3 x3 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ same as XMi1p
XMaz3 x3 q7 y3 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ the last release is the effective sample of the early current
XMi4n y4 y3 vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ low threshold, so the waiting state is clear before the trip is enabled
XMi4p y4 y3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ with XMi4n
* trip: y4 low once x1 has fallen by the step, armed when y4 is high after q8
* Armed by the comparator's own waiting state, not by a later chain stage, so a slow chain
* cannot enable the trip before the step has come.
XMt1n trd y4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=4 $ four times minimum, so 60 fF on trd moves done by under 0.5 ns
XMt2n trd armb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=4 $ same as XMt1n
XMt1p tr1 y4 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 m=4 $ series pair, twice the nfets
XMt2p trd armb tr1 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 m=4 $ same as XMt1p
XMap armb q8 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 m=4 $ holds armb high, the trip off, until q8 rises
XMan1 armb y4 an vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=4 $ arms once y4 is high after q8 rises
XMan2 an q8 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=4 $ same as XMan1
XMain arm armb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=4 $ inverter for the keeper
XMaip arm armb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 m=4 $ with XMain
XMak armb arm vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=4 $ weak keeper, holds the trip armed when y4 falls

* timeout, set only if the ratio never trips
XMtop tor ampb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum
XRto tor to vss sky130_fd_pr__res_high_po_0p35 l=300 $ guard only, about 30 ns at tt
XCto to vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10 $ about 200 fF
XMtor to ampb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum

* done latch, set by either trip and cleared while amp is low, three times its first size
XMxp x amp vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 m=3 $ three times minimum, as the trip's load
XMxk x done vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=3 $ weak keeper the trips must overpower
XMxa x amp y vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=3 $ foot, wider than the trips
XMxt y trd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=3 $ minimum, times three
XMxo y to vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=3 $ same as XMxt
XMxl y done vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=3 $ holds x low once set
XMdn done x vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 m=3 $ drives the enable gate
XMdp done x vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 m=3 $ same as XMdn

* control
XMa1n ampb amp vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ drives the nfet clamps
XMa1p ampb amp vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ same as XMa1n
XMa2n ampd ampb vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ drives the pfet clamps
XMa2p ampd ampb vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ same as XMa2n
XMe1n en ampb vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ enable is amp and not done, sized for about 90 fF of drawn gates and wiring
XMe2n en done vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ same as XMe1n
XMe1p en1 ampb vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ series pair, twice the width
XMe2p en done en1 vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ same as XMe1p
XMe3n enb en vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ drives the cascode gate switches
XMe3p enb en vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ same as XMe3n

* backend StrongARM comparator, boutn falls when btp > btn
XMc1 pn btp tail vss sky130_fd_pr__nfet_01v8 w=10 l=0.35 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ 3.5 um2 for offset
XMc2 pp btn tail vss sky130_fd_pr__nfet_01v8 w=10 l=0.35 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ matches XMc1
XMct tail bclk vss vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ tail, fast enough for 0.5 ns at 1 mV
XMc3 ln lp pn vss sky130_fd_pr__nfet_01v8 w=3 l=0.3 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ latch, long for matching
XMc4 lp ln pp vss sky130_fd_pr__nfet_01v8 w=3 l=0.3 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ matches XMc3
XMc5 ln lp vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.3 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ latch, long for matching
XMc6 lp ln vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.3 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ matches XMc5
XMc7 ln bclk vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ precharge
XMc8 lp bclk vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ precharge
XMc9 pn bclk vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ precharge of the pair drains
XMc10 pp bclk vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ matches XMc9
XMo1n lnb ln vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ twice minimum, for the drawn wiring on lnb
XMo1p lnb ln vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ same as XMo1n
XMo2n boutn lnb vss vss sky130_fd_pr__nfet_01v8 w=2.52 l=0.15 ad=0.7308 as=0.7308 pd=5.62 ps=5.62 $ drives about 40 fF of drawn output wiring
XMo2p boutn lnb vdd vdd sky130_fd_pr__pfet_01v8 w=5.04 l=0.15 ad=1.462 as=1.462 pd=10.66 ps=10.66 $ same as XMo2n
XMo3n lpb lp vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ matches XMo1n
XMo3p lpb lp vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ matches XMo1p
XMo4n boutp lpb vss vss sky130_fd_pr__nfet_01v8 w=2.52 l=0.15 ad=0.7308 as=0.7308 pd=5.62 ps=5.62 $ matches XMo2n
XMo4p boutp lpb vdd vdd sky130_fd_pr__pfet_01v8 w=5.04 l=0.15 ad=1.462 as=1.462 pd=10.66 ps=10.66 $ matches XMo2p

.ends residue_core
