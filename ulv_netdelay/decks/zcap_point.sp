alter @vin[pwl] = [ 0 {v_start} {t_start} {v_start} {t_end} {v_end} ]
tran {tmax} {tstop} 0 {tmax}
meas tran charge integ i(vin) from=0 to={tstop}
echo "ulv {key} $&charge"
destroy all
