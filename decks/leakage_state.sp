* state ${tag}: ${when}
${supplies}
x${tag} ${ports} ${cell}
${nodeset}
