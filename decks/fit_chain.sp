* {{title}}: three-stage inv_1 chains with fan-out one, one copy per supply, length and input edge
{{models}}
.temp {{temp}}
.option gmin=1e-18 reltol=1e-4 method=gear
{{netlists}}

* one supply per VDD of the session
{{supplies}}

* each copy: a ramp into stage 1, stage 2 measured, stage 3 its fan-out of one
{{copies}}

.control
set filetype=binary
{{saves}}
tran {{step}} {{stop}} 0 {{step}}
write chain.raw
.endc
.end
