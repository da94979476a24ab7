* ${tag}: ${label}
${supplies}
vin_${tag} ${pin}_${tag} 0 pwl(0 ${v_start} ${t0} ${v_start} '${t0}+ramp' ${v_end})
x${tag} ${ports} ${cell}
cload_${tag} ${output}_${tag} 0 ${load}
${nodeset}
