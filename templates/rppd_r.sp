* trip-screen load resistance: the chain's rppd at ${corner} and three drawn lengths, 0.3 V across each
${header}

vr top 0 0.3
xr1 top 0 0 rppd w=${width} l=${l_low}
xr2 top 0 0 rppd w=${width} l=${l_base}
xr3 top 0 0 rppd w=${width} l=${l_high}

.control
op
let r_low = @n.xr1.nr1[r_dc]
let r_base = @n.xr2.nr1[r_dc]
let r_high = @n.xr3.nr1[r_dc]
let r0_low = @n.xr1.nr1[r0]
let r0_base = @n.xr2.nr1[r0]
let r0_high = @n.xr3.nr1[r0]
print r_low r_base r_high
print r0_low r0_base r0_high
.endc
.end
