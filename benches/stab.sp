* Flonda regulated-cascode and subtraction loops, opened by Tian probes, 1 kHz and 8 kHz settings
.param ibias27=2.113n idc=20n ramp=0 tramp=10u sensor_ac=0 tester_ac=0
.param tone_amp=0 tone_freq=1k tone2_amp=0 tone2_freq=10k tone3_amp=0 tone3_freq=100 tone_delay=0
.param test_start=0 test_end=0 test_time=1
.include $ROOT/benches/harness.sp
.include $ROOT/flonda.spice
xdut vdd 0 iin itst ibias idc test iout ipad e1a e1c e2a e2c d6 g7 e3a e3c e4a e4c d9 g10 flonda_open

* PROBES
* A series source that lifts the driven side above the driving side, and a
* current injected into the driven side.
vp_e1c e1c e1a dc 0 ac 0
ip_e1c 0 e1c dc 0 ac 0
vp_e2c e2c e2a dc 0 ac 0
ip_e2c 0 e2c dc 0 ac 0
vp_g7 g7 d6 dc 0 ac 0
ip_g7 0 g7 dc 0 ac 0
vp_e3c e3c e3a dc 0 ac 0
ip_e3c 0 e3c dc 0 ac 0
vp_e4c e4c e4a dc 0 ac 0
ip_e4c 0 e4c dc 0 ac 0
vp_g10 g10 d9 dc 0 ac 0
ip_g10 0 g10 dc 0 ac 0

.control
set num_threads=1
set wr_singlescale
foreach setting 1k 8k
  if $setting eq 8k
    alterparam ibias27 = 16.90n
    reset
  end
  op
  foreach node e1c e2c g7 e3c e4c g10
    alter vp_$node acmag = 1
    ac dec 20 1 100meg
    let re = real(v($node))
    let im = imag(v($node))
    wrdata {$node}-{$setting}-v.txt re im
    alter vp_$node acmag = 0
    alter ip_$node acmag = 1
    ac dec 20 1 100meg
    let re = -real(i(vp_$node))
    let im = -imag(i(vp_$node))
    wrdata {$node}-{$setting}-i.txt re im
    alter ip_$node acmag = 0
  end
end
.endc
.end
