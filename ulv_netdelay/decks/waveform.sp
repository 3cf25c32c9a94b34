* {title}
{header}
.include {netlist}
.temp {temp}
.option method=gear reltol=1e-4 abstol={abstol} vntol={vntol} itl4=200
vpwr vpwr 0 {vdd}
vgnd vgnd 0 0
vin n0 0 pwl({source})
{stages}
.control
tran {tmax} {tstop} 0 {tmax}
let vend = v({node})[length(v({node})) - 1]
meas tran vfirst find v({node}) at={fall_at}
if abs(vfirst - {first_level}) < {settle} & abs(vend - {second_level}) < {settle}
{measures}
  echo "ulv edges {first_values} {second_values}"
else
  echo "ulv edges unsettled"
end
.endc
.end
