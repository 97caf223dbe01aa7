* {{title}}: inv_1 chain for the transition index and time step
{{models}}
.temp {{temp}}
.option gmin=1e-18 reltol=1e-4 method=gear
{{netlist}}
vpwr vpwr 0 {{vdd}}
vrise n0r 0 pwl(0 0 {{start}} 0 {{ramp_end}} {{vdd}})
vfall n0f 0 pwl(0 {{vdd}} {{start}} {{vdd}} {{ramp_end}} 0)
{{chain}}
.control
set filetype=binary
save {{saves}}
{{runs}}
.endc
.end
