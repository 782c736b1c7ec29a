* bootstrap_switch: bootstrapped NMOS sampling switch, track high = on
.subckt bootstrap_switch in out track vdd vss

* Track inverter
XPI trackb track vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ fast rise on trackb for the turn-off
XNI trackb track vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ ratio 2 to the PMOS

* Turn-off order
* The cap is cut from the input first (kick), the gate is discharged one gate delay
* later (off), and the cap bottom is grounded after that (offl). Every step lets go at
* once when track rises.
XPL trackl trackb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ delay between kick and off
XNL trackl trackb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ ratio 2 to the PMOS
XPO1 op1 track vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ NOR pull-up, two in series for XMD2
XPO2 off trackl op1 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ same
XNO1 off track vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ drops off at once when track rises
XNO2 off trackl vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum
XPB1 offb off vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum
XNB1 offb off vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum
XPB2 offl offb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ weak rise, grounds the cap after the gate is off
XNB2 offl offb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum

* Sampling switch
XMS out gate in vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ R_on below 150 ohm at 1.3 V input, ss

* Bootstrap cap
XCB boot base sky130_fd_pr__cap_mim_m3_1 w=14 l=14 $ 400 fF, for 1.5 V drive at ss with the kick and recharge nodes as load

* Recharge while track is low
XMC boot rch vdd boot sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ refills the cap well within the hold time
XMB base trackb nb vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ same refill path, two in series
XMB2 nb offl vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ same

* Boost while track is high
XMIN base kick in vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ lifts the cap bottom to the input in about 0.1 ns
XMG gate ctl boot boot sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ charges the gate node quickly at turn-on
XMCN ctl track base vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ keeps XMG gate-source at vdd, no overstress
XMCP ctl kick boot boot sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ turns XMG off before the gate discharge

* Input side off first
* kick is a small copy of the gate node. It turns XMIN off before anything pulls on the
* cap, because the cap bottom drew 25 to 50 mV out of the input while the gate fell.
XMGK kick ctl boot boot sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ follows the gate node while tracking
XMK1 kick vdd kmid vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ stress guard, overpowers XMGK
XMK2 kmid trackb vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ same

* Recharge only after the gate is off
XMGR rch ctl gate boot sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ holds XMC off while tracking
XMR1 rch vdd rmid vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ stress guard
XMR2 rmid trackb rlow vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ lets go at once at turn-on
XMR3 rlow offl vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ pulls only with the cap ground

* Gate discharge
* XMD1 keeps the boosted gate voltage off XMD2 and sits in series with it,
* so both are wide to turn the sampling switch off within 0.3 ns.
XMD1 gate vdd mid vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ stress guard, wide for speed
XMD2 mid off vss vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ overpowers XMG until XMCP cuts it

Cwgate gate vss 2f $ wire estimate

.ends bootstrap_switch
