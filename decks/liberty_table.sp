* {{title}}: one arc, edge and side state, one copy per table point
{{models}}
.temp {{temp}}
.option gmin=1e-18 reltol=1e-4 abstol=1e-15 method=gear
{{netlist}}
{{copies}}
.control
set filetype=binary
save {{saves}}
tran {{tmax}} {{tstop}} 0 {{tmax}}
write table.raw {{saves}}
.endc
.end
