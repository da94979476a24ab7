let ${measure}_supplied = ${supplied}
meas tran ${measure}_energy integ ${measure}_supplied from=${t0} to=${stop}
meas tran ${measure}_before find v(${output}_${tag}) at=${t0}
meas tran ${measure}_after avg v(${output}_${tag}) from=${tail} to=${stop}
echo "${measure}_energy = $$&${measure}_energy"
echo "${measure}_before = $$&${measure}_before"
echo "${measure}_after = $$&${measure}_after"
