* Flonda supply rejection and the pin's sensitivity to ripple currents at ibias, idc and iin, 1 kHz and 8 kHz settings
.param ibias27=2.113n idc=20n ramp=0 tramp=10u sensor_ac=0 tester_ac=0
.param tone_amp=0 tone_freq=1k tone2_amp=0 tone2_freq=10k tone3_amp=0 tone3_freq=100 tone_delay=0
.param test_start=0 test_end=0 test_time=1
.include $ROOT/benches/harness.sp
.include $ROOT/flonda.spice
xdut vdd 0 iin itst ibias idc test iout ipad flonda

* RIPPLE CURRENTS
* Small-signal only, beside the bias sources.
iripple_bias 0 ibias dc 0 ac 0
iripple_dc 0 idc dc 0 ac 0

.control
set num_threads=1
set wr_singlescale
* The pin's own current: the ammeter's less the next stage's wiring,
* i(vmout) - j w C v(iout).
foreach setting 1k 8k
  if $setting eq 8k
    alterparam ibias27 = 16.90n
    reset
  end
  op
  let rest = 1e9*i(vmout)
  echo "iout_rest_{$setting}_na $&rest" >> op.txt
  echo "ibias_{$setting} $&i(vmbias)" >> op.txt
  echo "temp_{$setting} $&v(tempc)" >> op.txt

  * both supplies together, as in use, then the channel's vdd alone
  alter vdd acmag = 1
  alter vload acmag = 1
  ac dec 40 10 100k
  let w = 2*pi*real(frequency)*@cload[capacitance]
  let re = real(i(vmout)) + w*imag(v(iout))
  let im = imag(i(vmout)) - w*real(v(iout))
  wrdata supplies-{$setting}.txt re im
  alter vload acmag = 0
  ac dec 40 10 100k
  let w = 2*pi*real(frequency)*@cload[capacitance]
  let re = real(i(vmout)) + w*imag(v(iout))
  let im = imag(i(vmout)) - w*real(v(iout))
  wrdata vdd-{$setting}.txt re im
  alter vdd acmag = 0

  * the next stage's supply alone
  alter vload acmag = 1
  ac dec 40 10 100k
  let w = 2*pi*real(frequency)*@cload[capacitance]
  let re = real(i(vmout)) + w*imag(v(iout))
  let im = imag(i(vmout)) - w*real(v(iout))
  wrdata load-{$setting}.txt re im
  alter vload acmag = 0

  * ripple currents at each input, A per A
  foreach source isen iripple_bias iripple_dc
    alter $source acmag = 1
    ac dec 40 10 100k
    let w = 2*pi*real(frequency)*@cload[capacitance]
    let re = real(i(vmout)) + w*imag(v(iout))
    let im = imag(i(vmout)) - w*real(v(iout))
    wrdata {$source}-{$setting}.txt re im
    alter $source acmag = 0
  end
end
.endc
.end
