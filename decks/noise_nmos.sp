* {{title}}: one nMOS instance per (L, W), drain current sensed for .noise
{{models}}
.temp {{temp}}
.option gmin=1e-18

* source and bulk at ground; the gate source is the noise input
vgs g 0 dc 0 ac 1
vds d 0 0

* drain current sensed by a zero-volt source, read out by a unity CCVS
vsense d dm 0
hsense out 0 vsense 1

{{instances}}

.control
set filetype=binary
{{runs}}
.endc
.end
