* Flonda noise at the pin, an estimate from .noise, 1 kHz and 8 kHz settings
.param ibias27=2.113n idc=20n ramp=0 tramp=10u sensor_ac=0 tester_ac=0
.param tone_amp=0 tone_freq=1k tone2_amp=0 tone2_freq=10k tone3_amp=0 tone3_freq=100 tone_delay=0
.param test_start=0 test_end=0 test_time=1
.include $ROOT/benches/harness.sp
.include $ROOT/flonda.spice
xdut vdd 0 iin itst ibias idc test iout ipad flonda

* PIN CURRENT AS A VOLTAGE
* 1 V per A, so that the output spectrum is in A/rtHz and the input one in
* A/rtHz at the sensor. The next stage's own noise current circulates in its
* diode, since the pin is a current source, so little of it is read here,
* and the wiring's share of it is under 1% at f0.
hpin pinsense 0 vmout 1

.control
set num_threads=1
set wr_singlescale
foreach setting 1k 8k
  if $setting eq 8k
    alterparam ibias27 = 16.90n
    reset
  end
  op
  let rest = 1e9*i(vmout)
  echo "iout_rest_{$setting}_na $&rest" >> op.txt
  noise v(pinsense) isen dec 40 10 100k
  setplot previous
  wrdata noise-{$setting}.txt onoise_spectrum inoise_spectrum
end
.endc
.end
