* ${tag}: ${label}
${supplies}
vin_${tag} ${pin}_${tag} 0 pwl(0 ${v_start} ${t0} ${v_start} '${t0}+ramp' ${v_end})
x${tag} ${ports} ${cell}
vload_${tag} ${output}_${tag} load_${tag} 0
cload_${tag} load_${tag} 0 ${load}
${nodeset}
