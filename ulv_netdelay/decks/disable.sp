* {title}
{header}
.include {netlist}
.temp {temp}
.option method=gear reltol=1e-4 abstol={abstol} vntol={vntol} itl4=200
vpwr vpwr 0 {vdd}
vgnd vgnd 0 0
vin {pin} 0 pwl(0 {v_start} 1e-12 {v_start} 2e-12 {v_end})
{sides}
xdut {ports} {cell}
vhold {output} 0 {v_hold}
.control
{points}
.endc
.end
