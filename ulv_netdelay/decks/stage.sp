* {title}
{header}
.include {driver_netlist}
{includes}
.temp {temp}
.option method=gear reltol=1e-4 abstol={abstol} vntol={vntol} itl4=200
vpwr vpwr 0 {vdd}
vgnd vgnd 0 0
vin in 0 pwl(0 {v_start} {t_start} {v_start} {t_end} {v_end})
{stages}
.control
tran {tmax} {tstop} 0 {tmax}
{measures}
.endc
.end
