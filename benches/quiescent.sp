* Flonda quiescent output current, 1 kHz and 8 kHz settings
.param ibias27=2.113n idc=20n ramp=0 tramp=10u sensor_ac=0 tester_ac=0
.param tone_amp=0 tone_freq=1k tone2_amp=0 tone2_freq=10k tone3_amp=0 tone3_freq=100 tone_delay=0
.param test_start=0 test_end=0 test_time=1
.include $ROOT/benches/harness.sp
.include $ROOT/flonda.spice
xdut vdd 0 iin itst ibias idc test iout ipad flonda

.control
set num_threads=1
set wr_singlescale
* Each record starts at the operating point, whose pin current op.txt keeps.
tran 20u 1m
let rest = 1e9*i(vmout)[0]
echo "iout_rest_na $&rest" > op.txt
wrdata rest_1k.txt i(vmout)
alterparam ibias27=16.90n
reset
tran 5u 0.25m
wrdata rest_8k.txt i(vmout)
.endc
.end
