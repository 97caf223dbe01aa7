* {{title}}: charge into each input pin, one instance per case
{{header}}
.temp {{temp}}
.option gmin=1e-18 reltol=1e-4 method=gear
{{netlist}}
{{instances}}
.control
set filetype=binary
save {{saves}}
tran {{tmax}} {{tstop}} 0 {{tmax}}
write pincap.raw {{saves}}
.endc
.end
