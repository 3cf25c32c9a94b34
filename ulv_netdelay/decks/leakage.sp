* {title}
{header}
.include {netlist}
.temp {temp}
.option reltol=1e-4 abstol=1e-18 gmin=1e-15
vpwr vpwr 0 {vdd}
vgnd vgnd 0 0
{sources}
xdut {ports} {cell}
.control
{points}
.endc
.end
