* trip-screen table: ${cell} ${pin} ${input_edge} with ${state} at ${corner}, ${count} points
${header}
.include "${cells}"
.param slew=0.1n cload=1f

vdd vdd 0 {vdd}
${ties}
vin in_pin 0 pwl(${pwl})
xdut ${ports} ${cell}
cload ${output} 0 {cload}

* breakpoints only, moved onto the output edge of each point by alter
vbreak breaks 0 pwl(0 0 1 0)

.control
${points}
.endc
.end
