* coarse_sequencer: asynchronous loop, six trial latches and the coarse hold bank
.subckt coarse_sequencer outp outn clkc track rst tm f1 f2 f3 f4 f5 f6 amp par
+ dp1 dp2 dp3 dp4 dp5 dp6 dn1 dn2 dn3 dn4 dn5 dn6 cdone r1 r2 r3 r4 r5 r6 rpar vdd vss

* test mode complement
XTMN tmb tm vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XTMP tmb tm vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26

* decision and ready
Xready outp outn clkc cp cn rdy rdyb vdd vss ready_detector

* trials
Xbit1 track rdy rdyb cp cn tm tmb f1 vdd dp1 dn1 v1 vdd vss sar_bit
Xbit2 track rdy rdyb cp cn tm tmb f2 v1 dp2 dn2 v2 vdd vss sar_bit
Xbit3 track rdy rdyb cp cn tm tmb f3 v2 dp3 dn3 v3 vdd vss sar_bit
Xbit4 track rdy rdyb cp cn tm tmb f4 v3 dp4 dn4 v4 vdd vss sar_bit
Xbit5 track rdy rdyb cp cn tm tmb f5 v4 dp5 dn5 v5 vdd vss sar_bit
Xbit6 track rdy rdyb cp cn tm tmb f6 v5 dp6 dn6 cdone vdd vss sar_bit

* start after the switches are off
* Two inverters hold the first evaluation back by about 100 ps after track falls.
XD1N trd1 track vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XD1P trd1 track vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XD2N trd trd1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XD2P trd trd1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26

* run = !(trd | rst | cdone), runb its complement
XU1N run trd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XU2N run rst vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XU3N run cdone vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XU1P run trd u1 vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.365 as=0.365 pd=3.1 ps=3.1
XU2P u1 rst u2 vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.365 as=0.365 pd=3.1 ps=3.1
XU3P u2 cdone vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.365 as=0.365 pd=3.1 ps=3.1
XUBN runb run vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XUBP runb run vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26

* settling delay after ready falls
* The comparator re-arms only when both rdy and its delayed copy are low, which leaves the array
* about 0.3 ns to settle after each trial at tt.
XL1N rl1 rdy vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XL1P rl1 rdy vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XL2N rl2 rl1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.3 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; long L slows the falling edge
XL2P rl2 rl1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XL3N rl3 rl2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XL3P rl3 rl2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XL4N rdel rl3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.3 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; long L slows the falling edge
XL4P rdel rl3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
Cwl2 rl2 vss 3f
Cwl4 rdel vss 3f

* clkc = !(runb | rdy | rdel), buffered
XK1N ck runb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XK2N ck rdy vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XK3N ck rdel vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XK1P ck runb k1 vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94
XK2P k1 rdy k2 vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94
XK3P k2 rdel vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94
XB1N ckb ck vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XB1P ckb ck vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94
XB2N clkc ckb vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; drives the comparator tail and precharge gates
XB2P clkc ckb vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
Cwk clkc vss 5f

* hold bank, transparent while amp is low
* The bank keeps the coarse code and its parity from handover until the backend has been reset,
* long after the trial latches have gone back to tracking.
XAN ampb amp vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XAP ampb amp vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XH1 dp1 amp ampb r1 vdd vss coarse_hold_latch
XH2 dp2 amp ampb r2 vdd vss coarse_hold_latch
XH3 dp3 amp ampb r3 vdd vss coarse_hold_latch
XH4 dp4 amp ampb r4 vdd vss coarse_hold_latch
XH5 dp5 amp ampb r5 vdd vss coarse_hold_latch
XH6 dp6 amp ampb r6 vdd vss coarse_hold_latch
XH7 par amp ampb rpar vdd vss coarse_hold_latch
.ends coarse_sequencer

* one bit of the hold bank: clocked inverter and output inverter
.subckt coarse_hold_latch d amp ampb q vdd vss
XCP1 h1 d vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XCP2 hb amp h1 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XCN2 hb ampb h2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XCN1 h2 d vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XON q hb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XOP q hb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
Cwq q vss 2f
.ends coarse_hold_latch
