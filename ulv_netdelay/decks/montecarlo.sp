* {title}
{header}
{netlists}
{includes}
.temp {temp}
.option klu rshunt=1e12 method=gear reltol=1e-4 abstol={abstol} vntol={vntol} itl4=200
vpwr vpwr 0 {vdd}
vgnd vgnd 0 0
{sources}
{copies}
.control
tran {tmax} {tstop} 0 {tmax}
{full}
{to_reduced}
tran {tmax} {tstop} 0 {tmax}
{reduced}
{to_pi}
tran {tmax} {tstop} 0 {tmax}
{pi}
.endc
.end
