* output_logic d_cosim smoke test (run from the repository root after scripts/build_cosim.sh)

.param cosim_so="build/cosim/output_logic_cosim.so"

* Supply-level stimulus
* The synchronised reset is released 0.3 ns after the falling edge at 150 ns, as
* clock_gen releases it, so the first sampling edge (k = 0) is the rising edge at
* 175 ns and edge k is at 175 + 50 k ns. It starts high so that the logic, which
* Verilator starts at zero, sees it fall.
vclk clk 0 pulse(0 1.8 25n 100p 100p 24.9n 50n)
vrst rst_sync_n 0 pwl(0 1.8 1n 1.8 1.1n 0 150.3n 0 150.4n 1.8)
vtest test_mode 0 dc 1.8
vtrim9 trim9 0 dc 1.8
vtrim8 trim8 0 dc 0
vtrim7 trim7 0 dc 0
vtrim6 trim6 0 dc 0
vtrim5 trim5 0 dc 0
vtrim4 trim4 0 dc 0
vtrim3 trim3 0 dc 0
vtrim2 trim2 0 dc 0
vtrim1 trim1 0 dc 0
vtrim0 trim0 0 dc 0

* Samples k = 0 to 7, the first conversions after reset
* Data change 20 ns after edge k and done pulses 30 ns after it. Sample 8 has
* no done, so its read must come out invalid.
*   k   r       b   expected
*   0   100000  32  512
*   1   100000  40  520
*   2   100000  32  512
*   3   100001   0  512
*   4   000000   0  0 (clipped from -32)
*   5   111111  63  1023 (clipped from 1055)
*   6   001111  45  269
*   7   101010   7  647
vparity parity 0 pwl(0 0 245n 0 245.1n 1.8 295n 1.8 295.1n 0 345n 0 345.1n 1.8 395n 1.8 395.1n 0 445n 0 445.1n 1.8 495n 1.8 495.1n 0 545n 0 545.1n 1.8)
vr5 r5 0 pwl(0 0 195n 0 195.1n 1.8 395n 1.8 395.1n 0 445n 0 445.1n 1.8 495n 1.8 495.1n 0 545n 0 545.1n 1.8)
vr4 r4 0 pwl(0 0 445n 0 445.1n 1.8 495n 1.8 495.1n 0)
vr3 r3 0 pwl(0 0 445n 0 445.1n 1.8)
vr2 r2 0 pwl(0 0 445n 0 445.1n 1.8 545n 1.8 545.1n 0)
vr1 r1 0 pwl(0 0 445n 0 445.1n 1.8)
vr0 r0 0 pwl(0 0 345n 0 345.1n 1.8 395n 1.8 395.1n 0 445n 0 445.1n 1.8 545n 1.8 545.1n 0)
vb5 b5 0 pwl(0 0 195n 0 195.1n 1.8 345n 1.8 345.1n 0 445n 0 445.1n 1.8 545n 1.8 545.1n 0)
vb4 b4 0 pwl(0 0 445n 0 445.1n 1.8 495n 1.8 495.1n 0)
vb3 b3 0 pwl(0 0 245n 0 245.1n 1.8 295n 1.8 295.1n 0 445n 0 445.1n 1.8 545n 1.8 545.1n 0)
vb2 b2 0 pwl(0 0 445n 0 445.1n 1.8)
vb1 b1 0 pwl(0 0 445n 0 445.1n 1.8 495n 1.8 495.1n 0 545n 0 545.1n 1.8)
vb0 b0 0 pwl(0 0 445n 0 445.1n 1.8)
vdone done 0 pwl(0 0 205n 0 205.1n 1.8 210n 1.8 210.1n 0 255n 0 255.1n 1.8 260n 1.8 260.1n 0 305n 0 305.1n 1.8 310n 1.8 310.1n 0 355n 0 355.1n 1.8 360n 1.8 360.1n 0 405n 0 405.1n 1.8 410n 1.8 410.1n 0 455n 0 455.1n 1.8 460n 1.8 460.1n 0 505n 0 505.1n 1.8 510n 1.8 510.1n 0 555n 0 555.1n 1.8 560n 1.8 560.1n 0)

* Output logic
abridge_in [clk rst_sync_n done parity r5 r4 r3 r2 r1 r0 b5 b4 b3 b2 b1 b0 test_mode
+ trim9 trim8 trim7 trim6 trim5 trim4 trim3 trim2 trim1 trim0]
+ [d_clk d_rst_sync_n d_done d_parity d_r5 d_r4 d_r3 d_r2 d_r1 d_r0 d_b5 d_b4 d_b3 d_b2 d_b1 d_b0 d_test_mode
+ d_trim9 d_trim8 d_trim7 d_trim6 d_trim5 d_trim4 d_trim3 d_trim2 d_trim1 d_trim0] logic_in
alogic [d_clk d_rst_sync_n d_done d_parity d_r5 d_r4 d_r3 d_r2 d_r1 d_r0 d_b5 d_b4 d_b3 d_b2 d_b1 d_b0 d_test_mode
+ d_trim9 d_trim8 d_trim7 d_trim6 d_trim5 d_trim4 d_trim3 d_trim2 d_trim1 d_trim0]
+ [d_code9 d_code8 d_code7 d_code6 d_code5 d_code4 d_code3 d_code2 d_code1 d_code0 d_valid
+ d_raw11 d_raw10 d_raw9 d_raw8 d_raw7 d_raw6 d_raw5 d_raw4 d_raw3 d_raw2 d_raw1 d_raw0] output_logic
abridge_out [d_code9 d_code8 d_code7 d_code6 d_code5 d_code4 d_code3 d_code2 d_code1 d_code0 d_valid
+ d_raw11 d_raw10 d_raw9 d_raw8 d_raw7 d_raw6 d_raw5 d_raw4 d_raw3 d_raw2 d_raw1 d_raw0]
+ [code9 code8 code7 code6 code5 code4 code3 code2 code1 code0 valid
+ raw11 raw10 raw9 raw8 raw7 raw6 raw5 raw4 raw3 raw2 raw1 raw0] logic_out

.model logic_in adc_bridge(in_low=0.7 in_high=1.1 rise_delay=10p fall_delay=10p)
.model logic_out dac_bridge(out_low=0 out_high=1.8 out_undef=0.9 input_load=1f t_rise=100p t_fall=100p)
.model output_logic d_cosim(simulation={cosim_so} delay=10p)

* Decoded words
bcode code_value 0 v = (v(code9) > 0.9) * 512 + (v(code8) > 0.9) * 256 + (v(code7) > 0.9) * 128
+ + (v(code6) > 0.9) * 64 + (v(code5) > 0.9) * 32 + (v(code4) > 0.9) * 16 + (v(code3) > 0.9) * 8
+ + (v(code2) > 0.9) * 4 + (v(code1) > 0.9) * 2 + (v(code0) > 0.9)
braw raw_value 0 v = (v(raw11) > 0.9) * 2048 + (v(raw10) > 0.9) * 1024 + (v(raw9) > 0.9) * 512
+ + (v(raw8) > 0.9) * 256 + (v(raw7) > 0.9) * 128 + (v(raw6) > 0.9) * 64 + (v(raw5) > 0.9) * 32
+ + (v(raw4) > 0.9) * 16 + (v(raw3) > 0.9) * 8 + (v(raw2) > 0.9) * 4 + (v(raw1) > 0.9) * 2
+ + (v(raw0) > 0.9)
rcode code_value 0 1meg
rraw raw_value 0 1meg

.control
set num_threads=1
tran 0.1n 700n

* Read 5 ns after each read edge k + 2
* Every measure starts from -1, because a failed meas keeps its old value.
* Rows are counted as they pass, since a control-language error makes an if
* false and would hide a failure count.
let when = vector(9) * 50n + 280n
compose want_valid values 1 1 1 1 1 1 1 1 0
compose want_code values 512 520 512 512 0 1023 269 647 0
compose want_raw values 2080 2088 2080 2112 0 4095 1005 2695 0
let passed = 0
echo "sample time_ns valid code raw | expected valid code raw"
let i = 0
while i < 9
  let t = when[i]
  let got_valid = -1
  let got_code = -1
  let got_raw = -1
  meas tran got_valid find v(valid) at=$&t
  meas tran got_code find v(code_value) at=$&t
  meas tran got_raw find v(raw_value) at=$&t

  let sample = i
  let t_ns = t * 1e9
  let valid_bit = got_valid gt 0.9
  let expect_valid = want_valid[i]
  let expect_code = want_code[i]
  let expect_raw = want_raw[i]
  echo "$&sample $&t_ns $&valid_bit $&got_code $&got_raw | $&expect_valid $&expect_code $&expect_raw"

  let row_ok = (got_valid ge 0) and (got_code ge 0) and (got_raw ge 0) and (valid_bit eq expect_valid)
  if expect_valid gt 0.5
    let row_ok = row_ok and (abs(got_code - expect_code) lt 0.1) and (abs(got_raw - expect_raw) lt 0.1)
  end
  if row_ok gt 0.5
    let passed = passed + 1
  end
  let i = i + 1
end

let failures = 9 - passed
echo "cosim_smoke failures = $&failures"
if passed eq 9
  quit 0
end
quit 1
.endc
.end
