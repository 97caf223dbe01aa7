* {{title}}: one nMOS instance per (L, W), nested VGS and VDS sweeps per VSB
{{models}}
.temp {{temp}}
.option gmin=1e-18

* bias sources, bulk at ground
vbulk b 0 0
vsb s b 0
vgs g s 0
vds d s 0

{{instances}}

.control
set filetype=binary
{{saves}}
{{runs}}
.endc
.end
