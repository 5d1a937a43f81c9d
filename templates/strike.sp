* trip-screen strike: ${path} at ${corner}, ${shape} pulse, ${transistor} strike of ${charge_fc} fC
${header}
.include "${netlist}"
.options savecurrents=0

* path at its DC input level
vin in 0 ${input_level}
xpath in out struck ${path}
cend out 0 ${end_load}

* strike current, measured by the series sense source
${strike}

* circuit temperature, read back
btemperature temperature 0 v=temper

.control
${alters}
tran ${step} ${stop} 0 ${max_step}
meas tran out_extreme ${extreme} v(out) from=${start} to=${stop}
meas tran charge integ i(vsense) from=0 to=${stop}
meas tran struck_start find v(struck) at=${before}
meas tran strike_peak max i(vsense) from=${start} to=${stop}
meas tran temperature find v(temperature) at=${start}
${readbacks}
.endc
.end
