* {{title}}: one copy of the cell per off-grid point
{{header}}
.temp {{temp}}
.option gmin=1e-18 reltol=1e-4 method=gear
{{netlist}}
{{instances}}
.control
set numdgt=12
set filetype=binary
tran {{tmax}} {{tend}} 0 {{tmax}}
write offgrid.raw {{outputs}}
{{measures}}
.endc
.end
