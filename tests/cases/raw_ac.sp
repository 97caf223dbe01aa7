raw reader ac deck
* ---------------------------------------------------------------------------
* raw_ac.sp  common-source stage small-signal response
* ---------------------------------------------------------------------------

.temp 25

* ---------------------------------------------------------------------------
* Circuit
* ---------------------------------------------------------------------------
vdd   vdd  0    1.8
vin   in   0    dc 0.8  ac 1
rg    in   g    10k
cg    g    0    1p
rd    vdd  d    10k
m1    d    g    0    0    nlevel1  w=10u  l=1u
cl    d    0    500f

.model nlevel1  nmos  level=1  vto=0.5  kp=100u  lambda=0.02

* ---------------------------------------------------------------------------
* Analysis
* ---------------------------------------------------------------------------
.control
set numdgt=12
ac dec 10 1k 1g

set filetype=binary
write raw_ac_binary.raw
set filetype=ascii
write raw_ac_ascii.raw

* reference values
let last = length(frequency) - 1
let mid = floor(last / 2)
print last mid
print frequency[0] frequency[mid] frequency[last]
print v(g)[0] v(g)[mid] v(g)[last]
print v(d)[0] v(d)[mid] v(d)[last]
print i(vin)[0] i(vin)[mid] i(vin)[last]
.endc

.end
