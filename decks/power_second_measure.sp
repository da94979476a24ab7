let ${tag}_supplied = ${supplied}
meas tran ${tag}_rest integ ${tag}_supplied from=0 to=${t0}
meas tran ${tag}_supply integ ${tag}_supplied from=${t0} to=${stop}
meas tran ${tag}_load integ i(vload_${tag}) from=${t0} to=${stop}
echo "${tag}_rest = $$&${tag}_rest"
echo "${tag}_supply = $$&${tag}_supply"
echo "${tag}_load = $$&${tag}_load"
${rails}
