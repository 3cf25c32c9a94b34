{alters}
tran {tmax} {t_mid} 0 {tmax}
meas tran charge integ i(v{pin}) from=0 to={t_mid}
echo "ulv {key} $&charge"
destroy all
