* {{title}}: one copy per arc and table point
{{models}}
.temp {{temp}}
.option gmin=1e-18 reltol=1e-4 abstol=1e-15 method=gear
{{netlist}}
{{copies}}
.control
set filetype=binary
{{saves}}
tran {{tstep}} {{tstop}} 0 {{tmax}}
write table.raw
.endc
.end
