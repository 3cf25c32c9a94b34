alter @vin[pwl] = [ 0 {v_start} {edge} ]
tran {tmax} {tstop} 0 {tmax}
meas tran held find i(vhold) at={t_quiet}
let half = held / 2
meas tran delay trig v({pin}) val={v_in_mid} {in_edge}=1 targ i(vhold) val=$&half cross=1
echo "ulv {key} $&delay $&held"
destroy all
