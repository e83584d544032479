* Flonda f0 tracking of the bias: the 1 kHz and 8 kHz settings in one run
.param ibias27=2.113n idc=20n ramp=0 tramp=10u sensor_ac=1 tester_ac=0
.param tone_amp=0 tone_freq=1k tone2_amp=0 tone2_freq=10k tone3_amp=0 tone3_freq=100 tone_delay=0
.param test_start=0 test_end=0 test_time=1
.include $ROOT/benches/harness.sp
.include $ROOT/flonda.spice
xdut vdd 0 iin itst ibias idc test iout ipad flonda

* Each setting's nominal f0 follows from the bias pin's current in its own
* operating point, which op.txt records with the pin's rest. The sweep is the
* ac benches' own.
.control
set num_threads=1
set wr_singlescale

* 1 KHZ SETTING
op
let rest = 1e9*i(vmout)
echo "iout_rest_na $&rest" > op.txt
echo "ibias_1k $&i(vmbias)" >> op.txt
echo "temp_1k $&v(tempc)" >> op.txt
ac dec 60 1 1meg
let mag = abs(i(vmout))
wrdata response_1k.txt mag

* 8 KHZ SETTING
alterparam ibias27 = 16.90n
reset
op
let rest = 1e9*i(vmout)
echo "iout_rest_8k_na $&rest" >> op.txt
echo "ibias_8k $&i(vmbias)" >> op.txt
echo "temp_8k $&v(tempc)" >> op.txt
ac dec 60 1 1meg
let mag = abs(i(vmout))
wrdata response_8k.txt mag
.endc
.end
