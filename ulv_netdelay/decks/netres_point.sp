let resistance{index} = -{volts} / i(vres{index})
echo "ulv {instance} $&resistance{index}"
