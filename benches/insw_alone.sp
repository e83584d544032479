* Flonda input switch alone, tester current reaching the core input
.param ibias27=2.113n idc=20n ramp=0 tramp=10u sensor_ac=0 tester_ac=0
.param tone_amp=0 tone_freq=1k tone2_amp=0 tone2_freq=10k tone3_amp=0 tone3_freq=100 tone_delay=0
.param test_start=0 test_end=0 test_time=1
.include $ROOT/benches/harness.sp
xdut vdd 0 iin itst in test tb flonda_insw

* UNUSED SOURCES
* The harness's bias sources drive nothing here, so their outputs are held at
* ground.
vhbias ibias 0 0
vhdc idc 0 0

* LOADS
ctb tb 0 10f

* The core input at its level in the whole channel's operating point (normal
* mode, 1 kHz setting) at ss_cold, tt and ff_hot, looked up by temperature.
bin inlevel 0 v=pwl(temper, 0, 0.9334, 27, 0.8419, 70, 0.7146)
vmin in inlevel 0

.control
set num_threads=1
* The default gmin puts 1 pS across every junction, about 1 pA here and more
* than the switches pass, so it is lowered to 1 fS.
option gmin=1e-15

* NORMAL MODE
op
let excess = i(vmin) - (i(vmsen) - v(iin)/100g)
let share = i(vmin)/i(vmsen)
let offset = v(itst) - v(in)
let decode = v(tb)
let supply = v(vdd)
echo "vdd $&supply" > op.txt
echo "tb_normal $&decode" >> op.txt
echo "excess_normal $&excess" >> op.txt
echo "sensor_share $&share" >> op.txt
echo "park_offset $&offset" >> op.txt

* TEST MODE
alterparam test_start=1
alterparam test_end=1
reset
op
let share = i(vmin)/i(vmtst)
let decode = v(tb)
echo "tb_test $&decode" >> op.txt
echo "tester_share $&share" >> op.txt
.endc
.end
