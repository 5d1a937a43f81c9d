* trip-screen driver waveform: inv_1 into four inv_1 at ${corner}, rising output
${header}
.include "${cells}"

vdd vdd 0 {vdd}
vin in 0 pwl(0 {vdd} ${start} {vdd} ${end} 0)
xdriver out in vdd 0 sg13g2_inv_1
xload1 load1 out vdd 0 sg13g2_inv_1
xload2 load2 out vdd 0 sg13g2_inv_1
xload3 load3 out vdd 0 sg13g2_inv_1
xload4 load4 out vdd 0 sg13g2_inv_1

.control
tran ${step} ${stop} 0 ${step}
${measures}
.endc
.end
