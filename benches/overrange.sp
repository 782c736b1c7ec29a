Overrange margin: coarse comparator trip, residue offset and gain in one sample

.param vd=0 span=0 clock=0 track_end=1 amp_on=1 step_at=1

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

* coarse array, trial 1 stepped once to measure the coarse step, other controls low
Vstep stepraw 0 pwl(0 0 {step_at} 0 {step_at+50e-12} {vdd})
Rstep stepraw step 100
Xcoarsep cinp vrefp vrefn step low low low low low low low low low low low vdd vss coarse_cdac
Xcoarsen cinn vrefp vrefn low low low low low low step low low low low low vdd vss coarse_cdac

* input through the sampling switches, a DC residue or a slow differential ramp
* Track starts low for 3 ns so that the bootstrap capacitors charge before the first sample.
Vinp inpraw 0 pwl(0 {vcm+vd/2-span/4} 4n {vcm+vd/2-span/4} 204n {vcm+vd/2+span/4})
Vinn innraw 0 pwl(0 {vcm-vd/2+span/4} 4n {vcm-vd/2+span/4} 204n {vcm-vd/2-span/4})
Rinp inpraw inp 100
Rinn innraw inn 100
Vtrack trackraw 0 pwl(0 0 3n 0 3.1n {vdd} {track_end} {vdd} {track_end+0.1e-9} 0)
Rtrack trackraw track 100
Xswp inp cinp track vdd vss bootstrap_switch
Xswn inn cinn track vdd vss bootstrap_switch

* coarse comparator, clocked every 2 ns during the ramp
Vclk clkraw 0 pulse(0 {clock*vdd} 4.5n 50p 50p 0.9n 2n)
Rclk clkraw clk 100
Xccmp cinp cinn clk coutp coutn vdd vss coarse_comparator
Cloadcp coutp 0 5f
Cloadcn coutn 0 5f

* residue amplifier, backend comparator held in precharge
Vamp amp 0 pwl(0 0 {amp_on} 0 {amp_on+0.1e-9} {vdd})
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
let index = 0

* coarse step, trial 1 moves the held plates by 8 coarse steps
alterparam track_end = 5e-9
alterparam step_at = 6e-9
reset
tran 20p 9n
let vin = v(cinp) - v(cinn)
wrdata overrange_step.txt vin v(step)
alterparam step_at = 1

* comparator trip, a ramp from -20 to +20 mV with the top plates tracking
alterparam span = 0.04
alterparam clock = 1
alterparam track_end = 1e-6
alterparam amp_on = 1e-6
reset
tran 50p 204n
let vin = v(cinp) - v(cinn)
wrdata overrange_comparator.txt vin v(clk) v(coutp) v(coutn)

* amplifier line, one transient per DC input
* Each run lasts 34.5 ns after the handover so that a done up to 32 ns late is still seen;
* the done on a current ratio comes at up to about 28 ns in the mismatch samples at ss.
alterparam span = 0
alterparam clock = 0
alterparam track_end = 5e-9
alterparam amp_on = 5.5e-9
foreach input -0.03 -0.015 0 0.015 0.03
  alterparam vd = $input
  reset
  tran 50p 40n
  let vin = v(cinp) - v(cinn)
  let vout = v(btp) - v(btn)
  wrdata overrange_amplifier_{$&index}.txt vin vout v(amp) v(done)
  let index = index + 1
end
.endc
.end
