rc lowpass written with wrdata for the measurement tests
* run in this folder with ngspice -b rc_wrdata.sp
v1 a 0 sin(0 1 50e6)
r1 a b 1k
c1 b 0 1p
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 0.2n 40n
let vin = v(a)
let vout = v(b)
wrdata rc_raw.txt vin vout
linearize vin vout
wrdata rc_lin.txt vin vout
.endc
.end
