* {{title}}: every input state, one copy each
{{models}}
.temp {{temp}}
.option gmin=1e-18
{{netlist}}
{{copies}}
.control
set filetype=binary
save {{saves}}
op
write leakage.raw {{saves}}
.endc
.end
