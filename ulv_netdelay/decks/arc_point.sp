alter cl = {load}
{alters}
alter @vsteps[pwl] = [ 0 0 {steps} 1 0 ]
tran {tmax} {tstop} 0 {tmax}
let vend = v({output})[length(v({output})) - 1]
if abs(vend - {v_final}) < {settle}
  meas tran delay trig v({pin}) val={v_in_mid} {in_edge}=1 targ v({output}) val={v_out_mid} {out_edge}=1
  meas tran slew trig v({output}) val={v_slew_first} {out_edge}=1 targ v({output}) val={v_slew_second} {out_edge}=1
  meas tran in_slew trig v({pin}) val={v_in_first} {in_edge}=1 targ v({pin}) val={v_in_second} {in_edge}=1
  meas tran charge integ i(vpwr) from={t_from} to={tstop}
  meas tran i_start find i(vpwr) at={t_quiet}
  meas tran out_start find v({output}) at={t_start}
  let i_end = i(vpwr)[length(i(vpwr)) - 1]
  echo "ulv {key} $&delay $&slew $&in_slew $&charge $&i_start $&i_end $&out_start"
else
  echo "ulv {key} unsettled"
end
destroy all
