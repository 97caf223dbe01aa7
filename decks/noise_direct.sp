* {{title}}: one instance per off-grid point, each sensed on its own output
{{models}}
.temp {{temp}}
.option gmin=1e-18

{{instances}}

.control
set filetype=binary
{{runs}}
.endc
.end
