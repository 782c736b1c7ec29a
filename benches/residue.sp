Residue amplifier with coarse array source and backend array load

.param vd=0.01 swing=0 retrack=34e-9 amp_off=100e-9 amp_on2=200e-9 track2=300e-9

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

* sampled residue, then a full-scale tracking swing after done
Vinp inp 0 pwl(0 {vcm+vd/2} {retrack+0.2e-9} {vcm+vd/2} {retrack+0.3e-9} {vcm+vd/2+swing})
Vinn inn 0 pwl(0 {vcm-vd/2} {retrack+0.2e-9} {vcm-vd/2} {retrack+0.3e-9} {vcm-vd/2-swing})
Vtrack track 0 pwl(0 1 1n 1 1.05n 0 {retrack} 0 {retrack+0.05e-9} 1 {track2} 1 {track2+0.05e-9} 0)
Strackp inp cinp track 0 bench_switch
Strackn inn cinn track 0 bench_switch
.model bench_switch sw vt=0.5 vh=0.05 ron=50 roff=1e13

* handover at 1.5 ns, backend comparator held in precharge
* The memory run resets at amp_off and hands over again 3 ns later, below the shortest
* idle that clock_gen's idle timer allows at any corner (3.3 ns at tt with low R and C).
Vamp amp 0 pwl(0 0 1.5n 0 1.6n {vdd} {amp_off} {vdd} {amp_off+0.1e-9} 0 {amp_on2} 0 {amp_on2+0.1e-9} {vdd})
Vbclk bclk 0 0

Xcore cinp cinn btp btn amp done bclk boutp boutn vcm vdd vss residue_core
Cloadp boutp 0 8f
Cloadn boutn 0 8f

* backend arrays, all controls low
Xbackp btp vrefp vrefn low low low low low low low low low low vdd vss backend_cdac
Xbackn btn vrefp vrefn low low low low low low low low low low vdd vss backend_cdac

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option noinit

* input sweep, one transient per point
let index = 0
foreach input -0.05 -0.04 -0.03 -0.02 -0.01 0 0.01 0.02 0.03 0.04 0.05
  alterparam vd = $input
  alterparam swing = 0
  reset
  tran 10p 34n
  let vin = v(cinp) - v(cinn)
  let vout = v(btp) - v(btn)
  wrdata residue_sweep_{$&index}.txt vin vout v(amp) v(done) v(xcore.trd)
  let index = index + 1
end

* hold runs, coarse top plates swung both ways after done
foreach direction 0.4 -0.4
  alterparam vd = 0.03
  alterparam swing = $direction
  reset
  tran 10p 39n
  let vin = v(cinp) - v(cinn)
  let vout = v(btp) - v(btn)
  wrdata residue_hold_{$&index}.txt vin vout v(amp) v(done) v(xcore.trd)
  let index = index + 1
end

* memory runs, a large residue of either sign and then a zero one in the same transient
* The two second residues are compared with each other, so that what the first cycle
* leaves in the bias and the reservoir, the same for both signs, does not count.
alterparam amp_off = 36e-9
alterparam amp_on2 = 39e-9
alterparam track2 = 38.5e-9
alterparam vd = 0.04
alterparam swing = -0.02
reset
tran 10p 74n
let vin = v(cinp) - v(cinn)
let vout = v(btp) - v(btn)
wrdata residue_memory_0.txt vin vout v(amp) v(done) v(xcore.trd)
alterparam vd = -0.04
alterparam swing = 0.02
reset
tran 10p 74n
let vin = v(cinp) - v(cinn)
let vout = v(btp) - v(btn)
wrdata residue_memory_1.txt vin vout v(amp) v(done) v(xcore.trd)
.endc
.end
