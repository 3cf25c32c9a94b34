* {title}
{header}
.include {netlist}
.temp {temp}
.option method=gear reltol=1e-4 abstol={abstol} vntol={vntol} itl4=200
vpwr vpwr 0 {vdd}
vgnd vgnd 0 0
vin {pin} 0 pwl(0 {v_start} {edge})
{sides}
xdut {ports} {cell}
rpull {output} pull 1e-3
vpull pull 0 {v_held}
.control
op
let pull = {v_across} / abs(i(vpull))
alter rpull = pull
alter vpull = {v_opposite}
tran {tmax} {tstop} 0 {tmax}
meas tran delay trig v({pin}) val={v_in_mid} {in_edge}=1 targ v({output}) val={v_leave} {out_move}=1
meas tran held find v({output}) at={t_quiet}
echo "ulv {key} $&delay $&held"
.endc
.end
