* {{title}}: one pMOS instance per (L, W), nested VSG and VSD sweeps per VBS
{{models}}
.temp {{temp}}
.option gmin=1e-18

* bias sources as magnitudes, bulk at ground and the source below it by VBS
vbs b s 0
vsg s g 0
vsd s d 0
vbulk b 0 0

{{instances}}

.control
set filetype=binary
{{saves}}
{{runs}}
.endc
.end
