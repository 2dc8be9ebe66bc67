* soleak drain capacitance: ${device} (${model}) at ${corner}, gate on, |Vds| ramped up and down at ${rate} V/s
.lib ${library} mos_${process}
.temp ${temp}
.option method=gear reltol=1e-6 abstol=1e-15 vntol=1e-9 chgtol=1e-20
Vrail rail 0 dc ${rail}
Vgate gate 0 dc ${gate}
Vsweep ${positive} ${negative} pwl(0 ${low} ${turn} ${high} ${stop} ${low})
${instance}
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran ${step} ${stop} 0 ${step}
rusage time tranpoints
let vds = v(${positive}) - v(${negative})
let ids = -i(Vsweep)
wrdata ramp.txt vds ids
.endc
.end
