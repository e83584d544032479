* Flonda with ibias absent, then idc absent, and the recovery after each, 8 kHz setting
.param ibias27=16.90n idc=20n ramp=0 tramp=10u sensor_ac=0 tester_ac=0
.param tone_amp=0 tone_freq=1k tone2_amp=0 tone2_freq=10k tone3_amp=0 tone3_freq=100 tone_delay=0
.param test_start=0 test_end=0 test_time=1
.include $ROOT/benches/absent_body.sp
.end
