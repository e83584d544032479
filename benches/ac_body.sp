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
* From 1 Hz, where the real part of the response against the peak's gives
* the lossless section's loss.
ac dec 60 1 1meg
let mag = abs(i(vmout))
let re = real(i(vmout))
let im = imag(i(vmout))
set wr_singlescale
wrdata response.txt mag
wrdata response_complex.txt re im
.endc
