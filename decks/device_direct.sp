* {{title}}: one instance per off-grid point, each on its own nodes
{{models}}
.temp {{temp}}
.option gmin=1e-18

{{instances}}

.control
set filetype=binary
{{saves}}
op
write direct.raw
{{routes}}
.endc
.end
