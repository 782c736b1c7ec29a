* residue_core: floating-inverter residue amplifier (x8) and backend comparator
*
* Each inverter source sits on its own degeneration capacitor, and the capacitors
* of each rail meet at one floating reservoir. As the sources follow their gates,
* the differential charge on btp/btn approaches (Cdn + Cdp) x (cinp - cinn), so the
* gain is a MIM unit ratio (15.6 here) times the fraction settled when done comes.
* That fraction, about one half at tt, is what process, supply and temperature
* move. It falls at ss, where vdd is only 0.2 V above Vtn + |Vtp|.
* Temperature enters through the same settling and not through gm/I, and the
* floating reservoir holds the output common mode at vcm whatever the thresholds.
* Cascodes keep the input drains still because the outputs swing 8x the input.
.subckt residue_core cinp cinn btp btn amp done bclk boutp boutn vcm vdd vss

* input inverters, bodies tied to their own sources
XMna dna cinp sna sna sky130_fd_pr__nfet_01v8_lvt w=6.4 l=0.15 ad=1.856 as=1.856 pd=13.38 ps=13.38 $ with XMpa about 24 fF of gate, short for gm per fF
XMpa dpa cinp spa spa sky130_fd_pr__pfet_01v8 w=19 l=0.15 ad=5.51 as=5.51 pd=38.58 ps=38.58 $ 3x the nfet to match its drive
XMnb dnb cinn snb snb sky130_fd_pr__nfet_01v8_lvt w=6.4 l=0.15 ad=1.856 as=1.856 pd=13.38 ps=13.38 $ matches XMna
XMpb dpb cinn spb spb sky130_fd_pr__pfet_01v8 w=19 l=0.15 ad=5.51 as=5.51 pd=38.58 ps=38.58 $ matches XMpa

* cascodes
XMcna oa gcn dna vss sky130_fd_pr__nfet_01v8_lvt w=9.6 l=0.15 ad=2.784 as=2.784 pd=19.78 ps=19.78 $ wider than the input so it adds little headroom
XMcpa oa gcp dpa vdd sky130_fd_pr__pfet_01v8 w=19 l=0.15 ad=5.51 as=5.51 pd=38.58 ps=38.58 $ same width as the input pfet
XMcnb ob gcn dnb vss sky130_fd_pr__nfet_01v8_lvt w=9.6 l=0.15 ad=2.784 as=2.784 pd=19.78 ps=19.78 $ matches XMcna
XMcpb ob gcp dpb vdd sky130_fd_pr__pfet_01v8 w=19 l=0.15 ad=5.51 as=5.51 pd=38.58 ps=38.58 $ matches XMcpa

* cascode bias, thirds of the supply
XRb1 vdd gcn vss sky130_fd_pr__res_high_po_0p35 l=120 $ about 130 kohm a third, 4.6 uA total
XRb2 gcn gcp vss sky130_fd_pr__res_high_po_0p35 l=120 $ same as XRb1
XRb3 gcp vss vss sky130_fd_pr__res_high_po_0p35 l=120 $ same as XRb1
XCgcn gcn vss sky130_fd_pr__cap_mim_m3_1 w=15 l=15 $ 0.5 pF holds the gate against drain kick
XCgcp gcp vss sky130_fd_pr__cap_mim_m3_1 w=15 l=15 $ same as XCgcn

* degeneration capacitors, built from the backend unit so the ratio tracks the MIM edge
XCdna sna nb sky130_fd_pr__cap_mim_m3_1 w=1 l=1 m=1351 mult=1351 $ 3.57 pF sets most of the gain
XCdnb snb nb sky130_fd_pr__cap_mim_m3_1 w=1 l=1 m=1351 mult=1351 $ matches XCdna
XCdpa spa pt sky130_fd_pr__cap_mim_m3_1 w=1 l=1 m=902 mult=902 $ 2.39 pF, lighter so the slower pfet settles
XCdpb spb pt sky130_fd_pr__cap_mim_m3_1 w=1 l=1 m=902 mult=902 $ matches XCdpa

* reservoir
XCres rt rb sky130_fd_pr__cap_mim_m3_1 w=50 l=50 $ 5 pF, a 2 pF reservoir cost 8 % of gain
XMrt rt en vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ recharges the reservoir within the idle time
XMrb rb enb vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ same strength as XMrt
XMet pt enb rt vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ carries the whole common-mode current
XMeb nb en rb vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ same strength as XMet

* idle reset of the degeneration capacitors to vcm
XMsna sna ampb nb vss sky130_fd_pr__nfet_01v8 w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ empties 3.6 pF within the idle time, leaving about 1 % of the last residue at tt
XMsnb snb ampb nb vss sky130_fd_pr__nfet_01v8 w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ matches XMsna
XMspa spa amp pt vdd sky130_fd_pr__pfet_01v8 w=40 l=0.15 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ empties 2.4 pF to 1 % well inside the idle time
XMspb spb amp pt vdd sky130_fd_pr__pfet_01v8 w=40 l=0.15 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ matches XMspa
XMvnb nb ampb vcm vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ returns nb to vcm with the same speed
XMvpt pt ampb vcm vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ returns pt to vcm with the same speed

* output reset and isolation
XMzp btp ampb vcm vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ resets 380 fF within the idle time
XMzn btn ampb vcm vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ matches XMzp
XMina btn doneb oa vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ about 1 kohm, small against the ns integration
XMipa btn done oa vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ covers the upper output range
XMinb btp doneb ob vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ matches XMina
XMipb btp done ob vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ matches XMipa
Cwoa oa vss 2f $ wire estimate
Cwob ob vss 2f $ wire estimate
Cwbtp btp vss 4f $ wire estimate
Cwbtn btn vss 4f $ wire estimate

* control
XMa1n ampb amp vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ drives the wide reset switches
XMa1p ampb amp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ drives the wide reset switches
XMe1n en ampb vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ drives the reservoir switches
XMe2n en done vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ same as XMe1n
XMe1p en1 ampb vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ series pair, twice the width
XMe2p en done en1 vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ same as XMe1p
XMe3n enb en vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ drives the reservoir switches
XMe3p enb en vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ same as XMe3n
Cwen en vss 2f $ wire estimate
Cwenb enb vss 2f $ wire estimate

* process-tracking timer, an lvt pull-down discharging a MIM
XMtr tr amp vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long so a small MIM gives ns
XCtr tr vss sky130_fd_pr__cap_mim_m3_1 w=11.3 l=11.3 $ sets done at tt
XMtrp tr amp vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum, recharges while idle
XMt1n trd tr vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, squares up the slow ramp
XMt1p trd tr vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum

* timeout, about 9 ns at tt
XMtop tor ampb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum
XRto tor to vss sky130_fd_pr__res_high_po_0p35 l=85 $ about 92 kohm
XCto to vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10 $ about 200 fF
XMtor to ampb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum

* done latch, set by either trip and cleared while amp is low
XMxp x amp vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum
XMxk x done vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak keeper the trips must overpower
XMxa x amp y vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ foot, wider than the trips
XMxt y trd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
XMxo y to vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
XMxl y done vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ holds x low once set
XMdn done x vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ drives the isolation pfets and control
XMdp done x vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ same as XMdn
XMbn doneb done vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ drives the isolation nfets
XMbp doneb done vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ same as XMbn
Cwdone done vss 3f $ wire estimate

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
XMo1n lnb ln vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ buffer keeps the latch load small
XMo1p lnb ln vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum
XMo2n boutn lnb vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ drives about four gate loads
XMo2p boutn lnb vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ same as XMo2n
XMo3n lpb lp vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ matches XMo1n
XMo3p lpb lp vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ matches XMo1p
XMo4n boutp lpb vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ matches XMo2n
XMo4p boutp lpb vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ matches XMo2p
Cwln ln vss 1f $ wire estimate
Cwlp lp vss 1f $ wire estimate
Cwboutn boutn vss 3f $ wire estimate
Cwboutp boutp vss 3f $ wire estimate

.ends residue_core
