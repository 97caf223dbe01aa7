* {{title}}: one pMOS instance per (L, W), drain current sensed for .noise
{{models}}
.temp {{temp}}
.option gmin=1e-18

* biases as magnitudes: source and bulk at ground, gate and drain below them;
* the gate source is the noise input
vsg 0 g dc 0 ac 1
vsd 0 d 0

* drain current sensed by a zero-volt source, read out by a unity CCVS
vsense dm d 0
hsense out 0 vsense 1

{{instances}}

.control
set filetype=binary
{{runs}}
.endc
.end
