* {title}
{header}
.include {netlist}
.temp {temp}
vpwr vpwr 0 {vdd}
vgnd vgnd 0 0
xdut {ports} {cell}
.control
echo "ulv parsed 1"
.endc
.end
