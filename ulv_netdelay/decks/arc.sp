* {title}
{header}
.include {netlist}
.temp {temp}
.option method=gear reltol=1e-4 abstol={abstol} vntol={vntol} itl4=200
vpwr vpwr 0 {vdd}
vgnd vgnd 0 0
{sources}
vsteps steps 0 pwl(0 0 1 0)
xdut {ports} {cell}
cl {output} 0 1e-15
.control
{points}
.endc
.end
