* trip-screen HBT strike: ${collector} collector of the first stage at ${corner}, ${shape} pulse of ${charge_fc} fC
${header}
.include "${netlist}"

vcc vcc 0 {vdd}
vsub sub 0 0

* first stage held with its struck collector high
vinp inp 0 ${inp}
vinn inn 0 ${inn}
xchain vcc 0 sub inp inn outp outn cml_chain

* end load on each output of the last stage
cendp outp 0 ${end_load}
cendn outn 0 ${end_load}

* strike current from the collector to the substrate node, measured by the sense source
${strike}

btemperature temperature 0 v=temper

.control
tran ${step} ${stop} 0 ${max_step}
let output = v(outp)-v(outn)
let struck = v(${struck})-v(${other})
meas tran out_extreme ${extreme} output from=${start} to=${stop}
meas tran out_rest find output at=${before}
meas tran struck_rest find struck at=${before}
meas tran rail_vdd find v(vcc) at=${before}
${operating_point}
meas tran charge integ i(vsense) from=0 to=${stop}
meas tran strike_peak max i(vsense) from=${start} to=${stop}
meas tran temperature find v(temperature) at=${start}
${readbacks}
.endc
.end
