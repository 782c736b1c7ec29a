* residue_core: floating-inverter residue amplifier (x8) and backend comparator
*
* Each inverter source sits on a degeneration capacitor, and the far plates meet at a
* floating 5 pF reservoir, so the same charge passes the nfet and the pfet and the output
* common mode stays near vcm. The differential charge on btp/btn heads for
* (Cdn + Cdp) x (cinp - cinn), so the gain is a MIM unit ratio (four 840-unit capacitors
* against the 144-unit backend plate) times the share settled when done comes. The
* capacitor corner cancels in the ratio, and supply and temperature move the settled share.
* The drawn core's extraction adds about a fifth to the degeneration and an eighth to the
* load, and is not yet what the converter simulates (see the note on the drawn core).
* Done waits until the loop current, seen through two replicas, falls below a reference
* biased close to threshold from the cascode string, so it is weaker at ss and much weaker
* at low supply, and a slow corner amplifies for longer. It still stops 4 to 7 % short at
* 1.71 V, and at 85 C it stops up to 5 % short, because the reference grows when hot.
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
XRb1 vdd gbn vss sky130_fd_pr__res_high_po_0p35 l=70 $ gbn at about 0.6 vdd, 10 uA in the string
XRb2 gbn gbr vss sky130_fd_pr__res_high_po_0p35 l=30 $ upper half of the old 60 um leg
XRb4 gbr gbp vss sky130_fd_pr__res_high_po_0p35 l=30 $ gbr at about 0.44 vdd for the done reference, gbp stays at 0.28 vdd
XRb3 gbp vss vss sky130_fd_pr__res_high_po_0p35 l=50 $ sets gbp
XCgbn gbn vss sky130_fd_pr__cap_mim_m3_1 w=35 l=35 $ 2.5 pF, against about 100 fF of drawn cascode gates and wiring that the switch connects
XCgbp gbp vss sky130_fd_pr__cap_mim_m3_1 w=35 l=35 $ same as XCgbn
XCgbr gbr vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10 $ 0.2 pF, holds gbr while sense falls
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
XMzpn btp ampb vcm vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ resets 390 fF within 5 ns with XMzpp
XMzpp btp ampd vcm vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ covers the upper half of the output range
XMznn btn ampb vcm vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ matches XMzpn
XMznp btn ampd vcm vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ matches XMzpp
XMzeq btp ampb btn vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ equalizes the plates, which sets the memory at ss

* reservoir current sense
* The replicas hold sense high while the loop current is above the reference, so done
* comes when the settling tail is small. Their charge never reaches the outputs and
* costs about 2 % of gain, the same at every corner.
XMra sense cinp spa spa sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ a 1/23 slice of XMpa, gate and source shared
XMrb sense cinn spb spb sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ matches XMra
* The reference gate sits on gbr, not far above threshold, so its current
* falls steeply with the supply and done comes later at 1.71 V, where the loop is slow.
XMsr sense gbr srs vss sky130_fd_pr__nfet_01v8 w=2.5 l=2.6 ad=0.725 as=0.725 pd=5.58 ps=5.58 $ reference, long for matching, width sets done at tt
XMse srs gcn vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ enables the reference with the nfet cascodes
XMsp sense amp vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ precharge
XMs1n trd sense vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
XMs1p trd sense vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum

* timeout, set only if the sense never trips
XMtop tor ampb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum
XRto tor to vss sky130_fd_pr__res_high_po_0p35 l=300 $ guard only, about 30 ns at tt
XCto to vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10 $ about 200 fF
XMtor to ampb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum

* done latch, set by either trip and cleared while amp is low
XMxp x amp vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum
XMxk x done vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak keeper the trips must overpower
XMxa x amp y vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ foot, wider than the trips
XMxt y trd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
XMxo y to vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
XMxl y done vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ holds x low once set
XMdn done x vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ drives the enable gate
XMdp done x vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ same as XMdn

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
