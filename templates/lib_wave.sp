* trip-screen driver waveform: ${condition} at ${corner}, rising output
${header}
.include "${cells}"

vdd vdd 0 {vdd}
vin in 0 pwl(0 {vdd} ${start} {vdd} ${end} 0)
xdriver out in vdd 0 sg13g2_inv_1
${loads}

.control
tran ${step} ${stop} 0 ${step}
${measures}
.endc
.end
