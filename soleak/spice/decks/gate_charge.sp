* soleak gate-step charge: ${device} (${model}) at ${corner}, |Vds| held at ${vdd} V, drive |Vgs| ramped up and down at ${rate} V/s
.lib ${library} mos_${process}
.temp ${temp}
.option method=gear reltol=1e-6 abstol=1e-15 vntol=1e-9 chgtol=1e-20
Vrail rail 0 dc ${rail}
Vgate gate 0 pwl(0 ${low} ${turn} ${high} ${stop} ${low})
* the source value is |Vds|, and the current it drives out of its positive node is |Ids|
Vsweep ${positive} ${negative} dc ${vdd}
${instance}
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran ${step} ${stop} 0 ${step}
rusage time tranpoints
let drive = ${sense} * (v(gate) - v(rail))
let ids = -i(Vsweep)
wrdata gate.txt drive ids
.endc
.end
