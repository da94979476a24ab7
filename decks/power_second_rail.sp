let ${tag}_${rail}_supplied = ${supplied}
meas tran ${tag}_${rail} integ ${tag}_${rail}_supplied from=${t0} to=${stop}
echo "${tag}_${rail} = $$&${tag}_${rail}"
