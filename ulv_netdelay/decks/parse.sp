* {title}
{header}
.include {netlist}
.temp {temp}
vpwr vpwr 0 {vdd}
vgnd vgnd 0 0
{sources}
xdut {ports} {cell}
.control
op
echo "ulv parsed 1"
.endc
.end
