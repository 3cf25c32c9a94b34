* {title}
{header}
.temp {temp}
.option reltol=1e-6 abstol=1e-15 gmin=1e-15
vd d 0 {vd}
vg g 0 0
xdevice d g 0 0 sky130_fd_pr__{device} w={width} l={length}
.control
dc vg 0 {vg_end} {vg_step}
let count = length(v(g))
let k = 0
while k < count
  let gate = v(g)[k]
  let drain = i(vd)[k]
  echo "ulv s$&k $&gate $&drain"
  let k = k + 1
end
.endc
.end
