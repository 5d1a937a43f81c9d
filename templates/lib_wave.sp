* trip-screen driver waveform: inv_1 into four inv_1 that each drive four inv_1 at ${corner}, rising output
${header}
.include "${cells}"

vdd vdd 0 {vdd}
vin in 0 pwl(0 {vdd} ${start} {vdd} ${end} 0)
xdriver out in vdd 0 sg13g2_inv_1
xload1 load1 out vdd 0 sg13g2_inv_1
xnext10 next10 load1 vdd 0 sg13g2_inv_1
xnext11 next11 load1 vdd 0 sg13g2_inv_1
xnext12 next12 load1 vdd 0 sg13g2_inv_1
xnext13 next13 load1 vdd 0 sg13g2_inv_1
xload2 load2 out vdd 0 sg13g2_inv_1
xnext20 next20 load2 vdd 0 sg13g2_inv_1
xnext21 next21 load2 vdd 0 sg13g2_inv_1
xnext22 next22 load2 vdd 0 sg13g2_inv_1
xnext23 next23 load2 vdd 0 sg13g2_inv_1
xload3 load3 out vdd 0 sg13g2_inv_1
xnext30 next30 load3 vdd 0 sg13g2_inv_1
xnext31 next31 load3 vdd 0 sg13g2_inv_1
xnext32 next32 load3 vdd 0 sg13g2_inv_1
xnext33 next33 load3 vdd 0 sg13g2_inv_1
xload4 load4 out vdd 0 sg13g2_inv_1
xnext40 next40 load4 vdd 0 sg13g2_inv_1
xnext41 next41 load4 vdd 0 sg13g2_inv_1
xnext42 next42 load4 vdd 0 sg13g2_inv_1
xnext43 next43 load4 vdd 0 sg13g2_inv_1

.control
tran ${step} ${stop} 0 ${step}
${measures}
.endc
.end
