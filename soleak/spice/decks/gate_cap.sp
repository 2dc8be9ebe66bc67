* soleak gate capacitance: ${device} (${model}) at ${corner}, drain, source and bulk at the rail, |Vgs| ramped up and down at ${rate} V/s
.lib ${library} mos_${process}
.temp ${temp}
.option method=gear reltol=1e-6 abstol=1e-15 vntol=1e-9 chgtol=1e-20
Vrail rail 0 dc ${rail}
* the source value is |Vgs|, and the current it drives out of its positive node charges the gate
Vsweep ${positive} ${negative} pwl(0 ${low} ${turn} ${high} ${stop} ${low})
${instance}
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran ${step} ${stop} 0 ${step}
rusage time tranpoints
let vgs = v(${positive}) - v(${negative})
let ig = -i(Vsweep)
wrdata ramp.txt vgs ig
.endc
.end
