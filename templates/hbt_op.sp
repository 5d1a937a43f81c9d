* trip-screen HBT operating point: the chain at ${corner}, first stage in the ${collector} state
${header}
.include "${netlist}"

vcc vcc 0 {vdd}
vsub sub 0 0
vinp inp 0 ${inp}
vinn inn 0 ${inn}
xchain vcc 0 sub inp inn outp outn cml_chain

.control
op
${prints}
.endc
.end
