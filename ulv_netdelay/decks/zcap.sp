* {title}
{header}
.include {netlist}
.temp {temp}
.option method=gear reltol=1e-4 abstol={abstol} vntol={vntol} itl4=200
vpwr vpwr 0 {vdd}
vgnd vgnd 0 0
vin {output} 0 pwl(0 0 1e-12 0 2e-12 {vdd})
{sides}
xdut {ports} {cell}
.control
{points}
.endc
.end
