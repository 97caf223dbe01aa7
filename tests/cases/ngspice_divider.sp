* {{title}}: resistor divider operating point
* ---------------------------------------------------------------------------
* ngspice_divider.sp  resistor divider for run and cache tests
* ---------------------------------------------------------------------------

.temp {{temp}}
.option gmin=1e-18

v1    in   0    1.8
r1    in   mid  1k
r2    mid  0    2k

.control
op
write divider.raw
.endc

.end
