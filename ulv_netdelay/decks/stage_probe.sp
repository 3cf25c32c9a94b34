let vend = v({node})[length(v({node})) - 1]
if abs(vend - {v_final}) < {settle}
  meas tran delay_{name} trig v({input}) val={v_in_mid} {in_edge}=1 targ v({node}) val={v_out_mid} {out_edge}=1
  meas tran slew_{name} trig v({node}) val={v_slew_first} {out_edge}=1 targ v({node}) val={v_slew_second} {out_edge}=1
  echo "ulv {name} $&delay_{name} $&slew_{name}"
else
  echo "ulv {name} unsettled"
end
