* trip-screen pin capacitance: ${cell} ${pin} with ${state} at ${corner}
${header}
.include "${cells}"
.param ccap=1f

vdd vdd 0 {vdd}
vin in 0 pwl(${pwl})

* inv_1 into the real pin, its cell loaded by four inv_1
xreal real in vdd 0 sg13g2_inv_1
vsense real ${pin} 0
${ties}
xdut ${ports} ${cell}
xload1 load1 ${output} vdd 0 sg13g2_inv_1
xload2 load2 ${output} vdd 0 sg13g2_inv_1
xload3 load3 ${output} vdd 0 sg13g2_inv_1
xload4 load4 ${output} vdd 0 sg13g2_inv_1

* the same driver into a lumped capacitor
xlumped lumped in vdd 0 sg13g2_inv_1
clumped lumped 0 {ccap}

.control
${points}
.endc
.end
