.include $ROOT/benches/harness.sp
.include $ROOT/flonda.spice
xdut vdd 0 iin itst ibias idc test iout ipad flonda

* WINDOWS
* 5 ms in normal operation, then each input absent for 10 ms and present
* again for 25 ms.
.param ibias_off=5m ibias_on=15m idc_off=40m idc_on=50m

.control
set num_threads=1
set wr_singlescale
op
let rest = 1e9*i(vmout)
echo "iout_rest_na $&rest" > op.txt
tran 10u 75m 0 10u
let supply = -i(vdd)
wrdata absent.txt i(vmout) supply i(vmbias) i(vmdc) v(xdut.xchannel.vwell) v(xdut.xchannel.vp) v(xdut.xchannel.z1) v(xdut.xchannel.z2) v(xdut.xchannel.xdamped.n1) v(xdut.xchannel.xlossless.n2)
.endc
