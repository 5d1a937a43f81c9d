* trip-screen threshold voltage: 1 um by 0.45 um thick-oxide devices at ${corner}, |Vds| = 50 mV, Vsb = 0
${header}

xn ndrain vdd 0 0 sg13_hv_nmos w=1u l=0.45u ng=1
vnd ndrain 0 0.05
xp pdrain 0 vdd vdd sg13_hv_pmos w=1u l=0.45u ng=1
vpd pdrain 0 {vdd - 0.05}
vdd vdd 0 {vdd}

.control
op
let vth_nmos = @n.xn.nsg13_hv_nmos[vth]
let vth_pmos = @n.xp.nsg13_hv_pmos[vth]
print vth_nmos vth_pmos
.endc
.end
