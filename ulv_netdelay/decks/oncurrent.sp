* {title}
{header}
.temp {temp}
.option reltol=1e-6 abstol=1e-15 gmin=1e-15
vd d 0 {vd}
vg g 0 {vd}
xdevice d g 0 0 sky130_fd_pr__{device} w={width} l={length}
.control
op
let drain = i(vd)
echo "ulv on $&drain"
.endc
.end
