* Flonda whole channel, 8 kHz setting: tones at f0/10, f0 and 10 f0 on the measured peak, test mode then normal mode
.param ibias27=16.90n idc=20n ramp=0 tramp=10u sensor_ac=0 tester_ac=1
.param tone_amp=0 tone_freq=8k tone2_amp=0 tone2_freq=80k tone3_amp=0 tone3_freq=800 tone_delay=0
.param test_start=1 test_end=1 test_time=1
.include $ROOT/benches/harness.sp
.include $ROOT/flonda.spice
xdut vdd 0 iin itst ibias idc test iout ipad flonda

.control
set num_threads=1
set wr_singlescale

* TEST-MODE RESPONSE AT PIN AND PAD
* Each mode's f0 is the peak of its own output: the highest point of a sweep
* in 60 points a decade, then of 201 points within 5% of it.
op
let rest = 1e9*i(vmout)
echo "iout_rest_na $&rest" > op.txt
ac dec 60 100 1meg
let pin = abs(i(vmout))
let pad = abs(i(vmpad))
wrdata test_pin.txt pin
wrdata test_pad.txt pad
let fpk = vecmax(real(frequency)*(pad ge vecmax(pad)))
let flo = 0.95*fpk
let fhi = 1.05*fpk
set flo = $&flo
set fhi = $&fhi
ac lin 201 $flo $fhi
let pad = abs(i(vmpad))
let fpk = vecmax(real(frequency)*(pad ge vecmax(pad)))
set f0_test = $&fpk
echo "f0_test $f0_test" >> op.txt

* NORMAL-MODE RESPONSE AT THE PIN
alterparam test_start = 0
alterparam test_end = 0
alterparam sensor_ac = 1
alterparam tester_ac = 0
reset
op
let rest = 1e9*i(vmout)
echo "iout_rest_normal_na $&rest" >> op.txt
ac dec 60 100 1meg
let pin = abs(i(vmout))
wrdata normal_pin.txt pin
let fpk = vecmax(real(frequency)*(pin ge vecmax(pin)))
let flo = 0.95*fpk
let fhi = 1.05*fpk
set flo = $&flo
set fhi = $&fhi
ac lin 201 $flo $fhi
let pin = abs(i(vmout))
let fpk = vecmax(real(frequency)*(pin ge vecmax(pin)))
set f0_normal = $&fpk
echo "f0_normal $f0_normal" >> op.txt

* NORMAL MODE, THREE EQUAL TONES ON THE SENSOR
* Tones at f0/10, f0 and 10 f0. The record settles for 12 periods of f0,
* then runs two periods of f0/10, with 40 steps a period of 10 f0.
let f10 = 10*$f0_normal
let f01 = $f0_normal/10
let tstep = 1/(400*$f0_normal)
let tstop = 32/$f0_normal
set f10 = $&f10
set f01 = $&f01
set tstep = $&tstep
set tstop = $&tstop
alterparam tone_amp = 5n
alterparam tone2_amp = 5n
alterparam tone3_amp = 5n
alterparam tone_freq = $f0_normal
alterparam tone2_freq = $f10
alterparam tone3_freq = $f01
alterparam sensor_ac = 0
reset
op
tran $tstep $tstop 0 $tstep
wrdata normal.txt i(vmout) i(vmsen)

* TEST MODE, THE SAME TONES ON THE TESTER, AT THE PAD'S f0
let f10 = 10*$f0_test
let f01 = $f0_test/10
let tstep = 1/(400*$f0_test)
let tstop = 32/$f0_test
set f10 = $&f10
set f01 = $&f01
set tstep = $&tstep
set tstop = $&tstop
alterparam test_start = 1
alterparam test_end = 1
alterparam tone_freq = $f0_test
alterparam tone2_freq = $f10
alterparam tone3_freq = $f01
reset
op
tran $tstep $tstop 0 $tstep
wrdata test.txt i(vmpad) i(vmtst)
.endc
.end
