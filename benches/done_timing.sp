Residue amplifier done timing over repeated handovers and with a loaded detector node

* Five handovers 50 ns apart, the converter's cadence at 20 MS/s, each amplifying the same
* +20 mV residue. amp stays low for 8 ns between them, close to the shortest idle that
* clock_gen allows at ss (6.8 ns on its timer), so the detector recovers in about the least
* time it is ever given. The second transient repeats the first handover with 60 fF on rda,
* the replica drain, which is the detector node whose load moves done most at the ss corner
* (the note on done on a current ratio, attempts on the two missed rows).

.param vd=0.02 cext=1e-18 period=50e-9 high=42e-9

* supplies and references
Vdd vdd 0 {vdd}
Vss vss 0 0
Vrefp refp 0 {vrefp}
Rrefp refp vrefp 10
Vrefn refn 0 {vrefn}
Rrefn refn vrefn 10
Vcm cm 0 {vcm}
Rcm cm vcm 10
Vlow low 0 0

* coarse array, all controls low
Xcoarsep cinp vrefp vrefn low low low low low low low low low low low low vdd vss coarse_cdac
Xcoarsen cinn vrefp vrefn low low low low low low low low low low low low vdd vss coarse_cdac

* the residue, retracked while amp is low
Vinp inp 0 {vcm+vd/2}
Vinn inn 0 {vcm-vd/2}
Vtrack track 0 pulse(1 0 {1.05e-9} 0.05n 0.05n {high+0.7e-9} {period})
Strackp inp cinp track 0 bench_switch
Strackn inn cinn track 0 bench_switch
.model bench_switch sw vt=0.5 vh=0.05 ron=50 roff=1e13

* handovers at 1.5 ns and every 50 ns after it, backend comparator held in precharge
Vamp amp 0 pulse(0 {vdd} 1.5n 0.1n 0.1n {high-0.1e-9} {period})
Vbclk bclk 0 0

Xcore cinp cinn btp btn amp done bclk boutp boutn vcm vdd vss residue_core
Cloadp boutp 0 8f
Cloadn boutn 0 8f
* the detector node under test; 1 aF in the first transient
Cext xcore.rda 0 {cext}

* backend arrays, all controls low
Xbackp btp vrefp vrefn low low low low low low low low low low vdd vss backend_cdac
Xbackn btn vrefp vrefn low low low low low low low low low low vdd vss backend_cdac

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option noinit

tran 10p 250n
wrdata done_repeat.txt v(amp) v(done) v(xcore.trd) v(xcore.gbp)

alterparam cext = 60e-15
reset
tran 10p 50n
wrdata done_loaded.txt v(amp) v(done) v(xcore.trd) v(xcore.gbp)
.endc
.end
