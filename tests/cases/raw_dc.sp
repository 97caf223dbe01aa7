raw reader dc deck
* ---------------------------------------------------------------------------
* raw_dc.sp  NMOS and diode dc sweep
* ---------------------------------------------------------------------------

.temp 25

* ---------------------------------------------------------------------------
* Circuit
* ---------------------------------------------------------------------------
vdd   vdd  0    1.8
vg    g    0    0
rd    vdd  d    10k
m1    d    g    0    0    nlevel1  w=10u  l=1u
ra    g    a    1k
d1    a    0    dlevel

.model nlevel1  nmos  level=1  vto=0.5  kp=100u  lambda=0.02
.model dlevel   d     is=1e-14  n=1.05

* ---------------------------------------------------------------------------
* Analysis
* ---------------------------------------------------------------------------
.control
set numdgt=12
dc vg 0 1.8 0.05

set filetype=binary
write raw_dc_binary.raw
set filetype=ascii
write raw_dc_ascii.raw

* vectors shorter than the plot
let short = vector(3)
write raw_dc_padded.raw v(d) short
set nopadding
write raw_dc_unpadded_ascii.raw v(d) short
set filetype=binary
write raw_dc_unpadded_binary.raw v(d) short

* reference values
let last = length(v(d)) - 1
let mid = floor(last / 2)
print last mid
print v(g)[0] v(g)[mid] v(g)[last]
print v(d)[0] v(d)[mid] v(d)[last]
print v(a)[0] v(a)[mid] v(a)[last]
print i(vdd)[0] i(vdd)[mid] i(vdd)[last]
.endc

.end
