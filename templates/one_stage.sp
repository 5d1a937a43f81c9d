* trip-screen one stage: inv_1 into four inv_1 (one driving four more) at ${corner}
${header}
.include "${cells}"

vdd vdd 0 {vdd}
vin in 0 ${source}
xdriver n1 in vdd 0 sg13g2_inv_1
xload0 n2 n1 vdd 0 sg13g2_inv_1
xload1 y1 n1 vdd 0 sg13g2_inv_1
xload2 y2 n1 vdd 0 sg13g2_inv_1
xload3 y3 n1 vdd 0 sg13g2_inv_1
xnext0 z0 n2 vdd 0 sg13g2_inv_1
xnext1 z1 n2 vdd 0 sg13g2_inv_1
xnext2 z2 n2 vdd 0 sg13g2_inv_1
xnext3 z3 n2 vdd 0 sg13g2_inv_1

.tran 0.2p ${stop} 0 0.2p
.meas tran delay_rise trig v(in) val=${half} fall=1 targ v(n1) val=${half} rise=1
.meas tran delay_fall trig v(in) val=${half} rise=1 targ v(n1) val=${half} fall=1
.meas tran slew_rise trig v(n1) val=${low} rise=1 targ v(n1) val=${high} rise=1
.meas tran slew_fall trig v(n1) val=${high} fall=1 targ v(n1) val=${low} fall=1
.end
