* {{title}}: one instance per play-back point of the fitted law, each on its own nodes
{{models}}
.temp {{temp}}
.option gmin=1e-18

{{instances}}

.control
set filetype=binary
{{saves}}
op
write fitop.raw
.endc
.end
