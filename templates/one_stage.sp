* trip-screen one stage: inv_1 into four inv_1 that each drive four inv_1 at ${corner}
${header}
.include "${cells}"

vdd vdd 0 {vdd}
vin in 0 ${source}
xdriver n1 in vdd 0 sg13g2_inv_1
xload0 y0 n1 vdd 0 sg13g2_inv_1
xnext00 z00 y0 vdd 0 sg13g2_inv_1
xnext01 z01 y0 vdd 0 sg13g2_inv_1
xnext02 z02 y0 vdd 0 sg13g2_inv_1
xnext03 z03 y0 vdd 0 sg13g2_inv_1
xload1 y1 n1 vdd 0 sg13g2_inv_1
xnext10 z10 y1 vdd 0 sg13g2_inv_1
xnext11 z11 y1 vdd 0 sg13g2_inv_1
xnext12 z12 y1 vdd 0 sg13g2_inv_1
xnext13 z13 y1 vdd 0 sg13g2_inv_1
xload2 y2 n1 vdd 0 sg13g2_inv_1
xnext20 z20 y2 vdd 0 sg13g2_inv_1
xnext21 z21 y2 vdd 0 sg13g2_inv_1
xnext22 z22 y2 vdd 0 sg13g2_inv_1
xnext23 z23 y2 vdd 0 sg13g2_inv_1
xload3 y3 n1 vdd 0 sg13g2_inv_1
xnext30 z30 y3 vdd 0 sg13g2_inv_1
xnext31 z31 y3 vdd 0 sg13g2_inv_1
xnext32 z32 y3 vdd 0 sg13g2_inv_1
xnext33 z33 y3 vdd 0 sg13g2_inv_1

.tran 0.2p ${stop} 0 0.2p
.meas tran delay_rise trig v(in) val=${half} fall=1 targ v(n1) val=${half} rise=1
.meas tran delay_fall trig v(in) val=${half} rise=1 targ v(n1) val=${half} fall=1
.meas tran slew_rise trig v(n1) val=${low} rise=1 targ v(n1) val=${high} rise=1
.meas tran slew_fall trig v(n1) val=${high} fall=1 targ v(n1) val=${low} fall=1
.end
