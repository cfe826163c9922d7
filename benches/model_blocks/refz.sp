* model refz: Rref, Cref and the noise of its poly resistor
.option num_threads=1
.options sparse
.param lev=0.35
Vp p 0 dc {lev} ac 1
Xr p 0 baize_refz
In 0 q dc 0 ac 1
Xq q 0 baize_refz
.control
set num_threads=1
op
let rref = v(p)/(-i(Vp))
echo "rref = $&rref"

* Cref at 1 MHz, well above the corner of Rref and Cref
ac lin 1 1meg 1meg
let cref = -imag(i(Vp))/(2*pi*1meg)
echo "cref = $&cref"

* noise density of the reference at 100 Hz, far below that corner
noise v(q) In dec 1 100 1k
setplot noise1
let vn2 = onoise_spectrum[0]^2
echo "vn2_100hz = $&vn2"
.endc
.end
