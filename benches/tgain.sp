* Flonda test-mode mirror gain, one test-mode operating point
.param ibias27=16.90n idc=20n ramp=0 tramp=10u sensor_ac=0 tester_ac=0
.param tone_amp=0 tone_freq=1k tone2_amp=0 tone2_freq=10k tone3_amp=0 tone3_freq=100 tone_delay=0
.param test_start=1 test_end=1 test_time=1
.include $ROOT/benches/harness.sp
.include $ROOT/flonda.spice
xdut vdd 0 iin itst ibias idc test iout ipad flonda

.control
set num_threads=1
* The record starts at the operating point, whose pin current op.txt keeps.
tran 5u 0.2m
let rest = 1e9*i(vmout)[0]
echo "iout_rest_na $&rest" > op.txt
meas tran pad avg i(vmpad) from=0.1m to=0.2m
meas tran pin avg i(vmout) from=0.1m to=0.2m
echo "ipad $&pad" >> op.txt
echo "iout $&pin" >> op.txt
.endc
.end
