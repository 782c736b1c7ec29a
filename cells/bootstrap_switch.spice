* bootstrap_switch: bootstrapped NMOS sampling switch, track high = on
.subckt bootstrap_switch in out track vdd vss

* Track inverter
XPI trackb track vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ fast rise on trackb for the turn-off
XNI trackb track vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ ratio 2 to the PMOS

* Sampling switch
XMS out gate in vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ R_on below 150 ohm at 1.3 V input, ss

* Bootstrap cap
XCB boot base sky130_fd_pr__cap_mim_m3_1 w=12 l=12 $ 300 fF, about 6 times the gate node load for 1.55 V drive at tt

* Recharge while track is low
XMC boot gate vdd boot sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ refills 300 fF well within the hold time
XMB base trackb vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ same refill path

* Boost while track is high
XMIN base gate in vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ lifts the cap bottom to the input in about 0.1 ns
XMG gate ctl boot boot sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ charges the gate node quickly at turn-on
XMCN ctl track base vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ keeps XMG gate-source at vdd, no overstress
XMCP ctl gate boot boot sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ turns XMG off once the gate falls

* Gate discharge
* XMD1 keeps the boosted gate voltage off XMD2 and sits in series with it,
* so both are wide to turn the sampling switch off within 0.3 ns.
XMD1 gate vdd mid vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ stress guard, wide for speed
XMD2 mid trackb vss vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ overpowers XMG until XMCP cuts it

Cwgate gate vss 2f $ wire estimate

.ends bootstrap_switch
