* Flonda recovery after a sensor overload of ten times I_DC for 1 ms, 1 kHz and 8 kHz settings
.param ibias27=2.113n idc=20n ramp=0 tramp=10u sensor_ac=0 tester_ac=0
.param tone_amp=0 tone_freq=1k tone2_amp=0 tone2_freq=10k tone3_amp=0 tone3_freq=100 tone_delay=0
.param test_start=0 test_end=0 test_time=1
.include $ROOT/benches/harness.sp
.include $ROOT/flonda.spice
xdut vdd 0 iin itst ibias idc test iout ipad flonda

* OVERLOAD
* The sensor current steps from I_DC to 10 I_DC at 5 ms with 10 us edges and
* returns after 1 ms.
iover 0 iinm pulse(0 {9*idc} 5m 10u 10u 1m 1)

.control
set num_threads=1
set wr_singlescale
op
let rest = 1e9*i(vmout)
echo "iout_rest_na $&rest" > op.txt
tran 10u 31m 0 10u
wrdata overload_1k.txt i(vmout) i(vmsen)
alterparam ibias27=16.90n
reset
op
let rest = 1e9*i(vmout)
echo "iout_rest_8k_na $&rest" >> op.txt
tran 10u 31m 0 10u
wrdata overload_8k.txt i(vmout) i(vmsen)
.endc
.end
