* trip-screen delay: ${what} at ${corner}
${header}

${netlist}

${circuit}

.control
set wr_singlescale
set wr_vecnames
option numdgt=9
tran ${step} ${stop} 0 ${step}
${measures}
wrdata ${waves} ${probes}
.endc
.end
