* trip-screen second calculation: ${cell} ${what} at ${corner}
${header}
.include "${cells}"

vdd vdd 0 {vdd}
${ties}
vin in 0 ${source}
xdut ${ports} ${cell}
cload out 0 ${load}

${analysis}
.end
