let ${tag}_leakage = ${supplied}
let ${tag}_output = v(${output}_${tag})
echo "${tag}_leakage = $$&${tag}_leakage"
echo "${tag}_output = $$&${tag}_output"
