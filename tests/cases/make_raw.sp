tests/cases/raw_ascii.raw and raw_binary.raw: made by  cd tests/cases && ngspice -b make_raw.sp
* Known sources for the raw reader's tests (tests/test_measure.py):
*   transient plot: v(a) = sin(2*pi*500k*t) V, iout = 1e-6*v(a) A, 0 to 2 us
*   ac plot:        v(out) = 1/(1 + j*2*pi*f*R1*C1), R1*C1 = 1 us, 10 kHz to 10 MHz
* Each file holds the transient plot, then the ac plot; one ascii, one binary.
va a 0 sin(0 1 500k)
ra a 0 1k
vin in 0 dc 0 ac 1
r1 in out 1k
c1 out 0 1n
.control
set num_threads=1
tran 50n 2u
let iout = 1e-6*v(a)
ac dec 3 10k 10meg
set filetype=ascii
setplot tran1
write raw_ascii.raw time iout v(a)
set appendwrite
setplot ac1
write raw_ascii.raw frequency v(out)
unset appendwrite
set filetype=binary
setplot tran1
write raw_binary.raw time iout v(a)
set appendwrite
setplot ac1
write raw_binary.raw frequency v(out)
.endc
.end
