.include $ROOT/benches/harness.sp
.include $ROOT/flonda.spice
xdut vdd 0 iin itst ibias idc test iout ipad flonda

.control
set num_threads=1
set wr_singlescale
op
let rest = 1e9*i(vmout)
echo "iout_rest_na $&rest" > op.txt

* PEAK FROM THE SMALL-SIGNAL RESPONSE
ac dec 100 100 100k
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

* TONE AT THE PEAK
alterparam tone_freq = $tone
reset
op
tran $tstep $tstop 0 $tstep
wrdata tone.txt i(vmout)
.endc
