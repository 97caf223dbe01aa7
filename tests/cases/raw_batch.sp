raw reader batch deck
* ---------------------------------------------------------------------------
* raw_batch.sp  divider and RC filter for -r output
* ---------------------------------------------------------------------------

.temp 25

* ---------------------------------------------------------------------------
* Circuit
* ---------------------------------------------------------------------------
vin   in   0    dc 1  ac 1
r1    in   mid  1k
r2    mid  0    3k
r3    in   out  1k
c1    out  0    1n

* ---------------------------------------------------------------------------
* Analysis
* ---------------------------------------------------------------------------
.op
.dc vin 0 2 0.5
.ac dec 5 1k 10meg

.end
