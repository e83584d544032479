.include $ROOT/benches/harness.sp
.include $ROOT/flonda.spice
xdut vdd 0 iin itst ibias idc test iout ipad flonda

.control
set num_threads=1
op
let rest = 1e9*i(vmout)
echo "iout_rest_na $&rest" > op.txt
echo "ibias $&i(vmbias)" >> op.txt
echo "temp $&v(tempc)" >> op.txt
ac dec 60 20 1meg
let mag = abs(i(vmout))
set wr_singlescale
wrdata response.txt mag
.endc
