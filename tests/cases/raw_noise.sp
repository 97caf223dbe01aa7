raw reader noise deck
* ---------------------------------------------------------------------------
* raw_noise.sp  common-source stage output noise
* ---------------------------------------------------------------------------

.temp 25

* ---------------------------------------------------------------------------
* Circuit
* ---------------------------------------------------------------------------
vdd   vdd  0    1.8
vin   in   0    dc 0.8  ac 1
rg    in   g    10k
rd    vdd  d    10k
m1    d    g    0    0    nlevel1  w=10u  l=1u
cl    d    0    500f

.model nlevel1  nmos  level=1  vto=0.5  kp=100u  lambda=0.02  kf=1e-25  af=1

* ---------------------------------------------------------------------------
* Analysis
* ---------------------------------------------------------------------------
.control
set numdgt=12
noise v(d) vin dec 10 1k 1g

* the spectrum and the integrated noise, two plots per file
set filetype=binary
write raw_noise_binary.raw noise1.all noise2.all
set filetype=ascii
write raw_noise_ascii.raw noise1.all noise2.all

* reference values
setplot noise1
let last = length(frequency) - 1
let mid = floor(last / 2)
print last mid
print frequency[0] frequency[mid] frequency[last]
print onoise_spectrum[0] onoise_spectrum[mid] onoise_spectrum[last]
print inoise_spectrum[0] inoise_spectrum[mid] inoise_spectrum[last]
setplot noise2
print onoise_total inoise_total
.endc

.end
