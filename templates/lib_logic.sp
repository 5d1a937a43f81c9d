* trip-screen logic and leakage: ${cell} at ${corner}, every input vector
${header}
.include "${cells}"

vdd vdd 0 {vdd}
${inputs}
xdut ${ports} ${cell}

.control
${vectors}
.endc
.end
