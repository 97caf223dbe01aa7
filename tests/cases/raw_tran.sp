raw reader tran deck
* ---------------------------------------------------------------------------
* raw_tran.sp  RC-loaded NMOS pulse response
* ---------------------------------------------------------------------------

.temp 25

* ---------------------------------------------------------------------------
* Circuit
* ---------------------------------------------------------------------------
vdd   vdd  0    1.8
vin   in   0    dc 0  pulse(0 1.8 100n 20n 20n 400n 1u)
rg    in   g    1k
cg    g    0    100f
rd    vdd  d    10k
m1    d    g    0    0    nlevel1  w=10u  l=1u
cl    d    0    200f

.model nlevel1  nmos  level=1  vto=0.5  kp=100u  lambda=0.02

* ---------------------------------------------------------------------------
* Analysis
* ---------------------------------------------------------------------------
.control
set numdgt=12
op
tran 5n 1u

set filetype=binary
write raw_tran_binary.raw
write raw_tran_multi_binary.raw op1.all tran1.all
set filetype=ascii
write raw_tran_ascii.raw
write raw_tran_multi_ascii.raw op1.all tran1.all

* reference values
let last = length(time) - 1
let mid = floor(last / 2)
print last mid
print time[0] time[mid] time[last]
print v(g)[0] v(g)[mid] v(g)[last]
print v(d)[0] v(d)[mid] v(d)[last]
print i(vdd)[0] i(vdd)[mid] i(vdd)[last]
print op1.v(d) op1.v(g) op1.i(vdd)
.endc

.end
