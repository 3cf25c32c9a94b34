* {title}
{header}
{netlists}
{includes}
.temp {temp}
.option method=gear reltol=1e-4 abstol={abstol} vntol={vntol} itl4=200
vpwr vpwr 0 {vdd}
vgnd vgnd 0 0
{sources}
{stages}
.control
tran {tmax} {tstop} 0 {tmax}
{measures}
.endc
.end
