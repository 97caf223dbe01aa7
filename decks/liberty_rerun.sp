* {{title}}: one copy per arc, each run alone with its own step
{{models}}
.temp {{temp}}
.option gmin=1e-18 reltol=1e-4 abstol=1e-15 method=gear
{{netlist}}
{{copies}}
.control
set filetype=binary
save {{saves}}
{{runs}}
.endc
.end
