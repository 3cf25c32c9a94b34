{alters}
alter @vin[pwl] = [ 0 {v_start} {t_start} {v_start} {t_end} {v_end} ]
tran {tmax} {tstop} 0 {tmax}
let vend = v({output})[length(v({output})) - 1]
if abs(vend - {vdd}) < {settle} | abs(vend) < {settle}
  meas tran charge integ i(vin) from=0 to={tstop}
  echo "ulv {key} $&charge"
else
  echo "ulv {key} unsettled"
end
