* Flonda whole channel, 8 kHz setting: tones at f0 and 10 f0, normal mode then test mode
.param ibias27=16.90n idc=20n ramp=0 tramp=10u sensor_ac=0 tester_ac=1
.param tone_amp=0 tone_freq=8k tone2_amp=0 tone2_freq=80k tone3_amp=0 tone3_freq=100 tone_delay=0
.param test_start=1 test_end=1 test_time=1
.include $ROOT/benches/harness.sp
.include $ROOT/flonda.spice
xdut vdd 0 iin itst ibias idc test iout ipad flonda

.control
set num_threads=1
set wr_singlescale

* TEST-MODE RESPONSE AT PIN AND PAD
op
let rest = 1e9*i(vmout)
let thermal = 1.380649e-23*(v(tempc)+273.15)/1.602176634e-19
let f0 = i(vmbias)/(2*pi*1.3*thermal*10p)
let f10 = 10*f0
let tstep = 1/f10/40
let tstop = 20/f0
set f0 = $&f0
set f10 = $&f10
set tstep = $&tstep
set tstop = $&tstop
echo "iout_rest_na $&rest" > op.txt
echo "f0 $f0" >> op.txt
ac dec 60 100 1meg
let pin = abs(i(vmout))
let pad = abs(i(vmpad))
wrdata test_pin.txt pin
wrdata test_pad.txt pad

* TEST MODE, TONES ON THE TESTER
alterparam tone_amp = 5n
alterparam tone2_amp = 5n
alterparam tone_freq = $f0
alterparam tone2_freq = $f10
alterparam tester_ac = 0
reset
op
tran $tstep $tstop 0 $tstep
wrdata test.txt i(vmpad)

* NORMAL MODE, SAME TONES ON THE SENSOR
alterparam test_start = 0
alterparam test_end = 0
reset
op
tran $tstep $tstop 0 $tstep
wrdata normal.txt i(vmout)
.endc
.end
