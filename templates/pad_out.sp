* trip-screen pad strike: sg13g2_IOPadOut4mA ${node} at ${corner}, c2p at ${state}, ${shape} pulse of ${charge_fc} fC
${header}
.include "${netlist}"

* the rppd substrate terminal, as in the input pad's deck
.global sub!
vsub sub! 0 0

vvdd vdd 0 {vdd}
vvss vss 0 0
viovdd iovdd 0 {vddio}
viovss iovss 0 0

* c2p from an inv_1 whose input is held, pad into 1 pF
vcore core 0 ${core_level}
xdriver c2p core vdd vss sg13g2_inv_1
xpad vss vdd iovss iovdd c2p pad sg13g2_IOPadOut4mA
cpad pad iovss 1p

* strike current, measured by the series sense source
${strike}

btemperature temperature 0 v=temper

.control
${alters}
tran ${step} ${stop} 0 ${max_step}
meas tran out_extreme ${extreme} v(${judged}) from=${start} to=${stop}
meas tran out_rest find v(${judged}) at=${before}
meas tran struck_rest find v(${struck}) at=${before}
meas tran rail_vdd find v(vdd) at=${before}
meas tran rail_vddio find v(iovdd) at=${before}
meas tran charge integ i(vsense) from=0 to=${stop}
meas tran strike_peak max i(vsense) from=${start} to=${stop}
meas tran temperature find v(temperature) at=${start}
${readbacks}
.endc
.end
