* {{title}}: charge into each input pin, one instance per case
{{header}}
.temp {{temp}}
.option gmin=1e-18 reltol=1e-4 method=gear
{{netlist}}
{{instances}}
.control
set numdgt=12
save {{saves}}
tran {{tmax}} {{tend}} 0 {{tmax}}
{{measures}}
.endc
.end
