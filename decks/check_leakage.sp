* {{title}}: supply power of each input state, one instance per state
{{header}}
.temp {{temp}}
.option gmin=1e-18
{{netlist}}
{{instances}}
.control
set filetype=binary
save {{saves}}
op
write leakage.raw {{saves}}
.endc
.end
