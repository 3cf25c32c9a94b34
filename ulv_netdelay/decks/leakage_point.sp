{alters}
op
let current = i(vpwr)
echo "ulv {key} $&current"
