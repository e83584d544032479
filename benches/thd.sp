* Flonda distortion at the peak, 8 kHz setting, tone of I_DC/2
.param ibias27=16.90n idc=20n ramp=0 tramp=10u sensor_ac=1 tester_ac=0
.param tone_amp=10n tone_freq=8k tone2_amp=0 tone2_freq=10k tone_delay=0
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
ac dec 100 1k 100k
let mag = abs(i(vmout))
meas ac top max mag
let edge = top*0.999
meas ac lower when mag=edge rise=1
meas ac upper when mag=edge fall=1
let peak_hz = sqrt(lower*upper)
let tstep = 1/peak_hz/400
let tstop = 20/peak_hz
set tone = $&peak_hz
set tstep = $&tstep
set tstop = $&tstop
echo "tone $tone" >> op.txt
alterparam tone_freq = $tone
reset
op
tran $tstep $tstop 0 $tstep
wrdata tone.txt i(vmout)
.endc
.end
