* Flonda start-up from a supply ramp, every node at 0 V, 1 kHz and 8 kHz settings
.param ibias27=2.113n idc=20n ramp=1 tramp=10u sensor_ac=0 tester_ac=0
.param tone_amp=0 tone_freq=1k tone2_amp=0 tone2_freq=10k tone3_amp=0 tone3_freq=100 tone_delay=0
.param test_start=0 test_end=0 test_time=1
.include $ROOT/benches/harness.sp
.include $ROOT/flonda.spice
xdut vdd 0 iin itst ibias idc test iout ipad flonda

* Each record ends 2 ms past the row's 20 ms limit. A start that has not
* settled by then reads as the record's end, so it still fails as a number.
.control
set num_threads=1
set wr_singlescale
tran 10u 22m 0 20u uic
wrdata power_1k.txt i(vmout) v(xdut.xchannel.vwell) v(xdut.xchannel.vp) v(xdut.xchannel.z1) v(xdut.xchannel.z2) v(xdut.xchannel.xdamped.n1) v(xdut.xchannel.xlossless.n2)
alterparam ibias27=16.90n
reset
tran 10u 22m 0 20u uic
wrdata power_8k.txt i(vmout) v(xdut.xchannel.vwell) v(xdut.xchannel.vp) v(xdut.xchannel.z1) v(xdut.xchannel.z2) v(xdut.xchannel.xdamped.n1) v(xdut.xchannel.xlossless.n2)
.endc
.end
