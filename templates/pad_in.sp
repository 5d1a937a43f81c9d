* trip-screen pad strike: sg13g2_IOPadIn ${node} at ${corner}, pad at ${state}, ${shape} pulse of ${charge_fc} fC
${header}
.include "${netlist}"

* the rppd substrate terminal of the secondary protection
.global sub!
vsub sub! 0 0

vvdd vdd 0 {vdd}
vvss vss 0 0
viovdd iovdd 0 {vddio}
viovss iovss 0 0

* pad held at its level through 50 ohm, p2c into four inv_1
vsource source 0 ${pad_level}
rsource source pad 50
xpad vss vdd iovss iovdd p2c pad sg13g2_IOPadIn
xload1 load1 p2c vdd vss sg13g2_inv_1
xload2 load2 p2c vdd vss sg13g2_inv_1
xload3 load3 p2c vdd vss sg13g2_inv_1
xload4 load4 p2c vdd vss sg13g2_inv_1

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
