* 2.44 GHz tone with offset and second harmonic, written for the wrdata reader tests
v1 a 0 sin(0.1 0.3 2.44g 0 0 30)
v2 b a sin(0 0.05 4.88g)
r1 b c 100
c1 c 0 0.2p
.control
set wr_singlescale
set wr_vecnames
option numdgt=10
tran 20p 2n
let vtone = v(b)
let vout = v(c)
wrdata sine_tran.dat vtone vout
.endc
.end
