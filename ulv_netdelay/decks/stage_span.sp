let first_end = v({first})[length(v({first})) - 1]
let second_end = v({second})[length(v({second})) - 1]
if abs(first_end - {v_final}) < {settle} & abs(second_end - {v_final}) < {settle}
  meas tran span_{name} trig v({first}) val={v_out_mid} {out_edge}=1 targ v({second}) val={v_out_mid} {out_edge}=1
  echo "ulv {name} $&span_{name}"
else
  echo "ulv {name} unsettled"
end
