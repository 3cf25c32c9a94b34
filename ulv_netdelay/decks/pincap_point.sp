{alters}
tran {tmax} {tstop} 0 {tmax}
meas tran late find v({output}) at={t_late}
let vend = v({output})[length(v({output})) - 1]
if abs(vend - late) < {settle}
  meas tran charge integ i(v{pin}) from=0 to={tstop}
  echo "ulv {key} $&charge"
else
  echo "ulv {key} unsettled"
end
destroy all
