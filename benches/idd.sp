* Flonda supply current, 8 kHz setting, test mode off
.param ibias27=16.90n idc=20n ramp=0 tramp=10u sensor_ac=0 tester_ac=0
.param tone_amp=0 tone_freq=1k tone2_amp=0 tone2_freq=10k tone3_amp=0 tone3_freq=100 tone_delay=0
.param test_start=0 test_end=0 test_time=1
.include $ROOT/benches/harness.sp
.include $ROOT/flonda.spice
xdut vdd 0 iin itst ibias idc test iout ipad flonda

.control
set num_threads=1
set wr_singlescale
op
let rest = 1e9*i(vmout)
echo "iout_rest_na $&rest" > op.txt
tran 5u 1m
let supply = -i(vdd)
wrdata supply.txt supply
.endc
.end
