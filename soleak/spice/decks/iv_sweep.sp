* soleak I-V sweep: ${device} (${model}) at ${corner}, gate on
.lib ${library} mos_${process}
.temp ${temp}
.option reltol=1e-6 abstol=1e-15 vntol=1e-9
Vrail rail 0 dc ${rail}
Vgate gate 0 dc ${gate}
* the source value is |Vds|, and the current it drives out of its positive node is |Ids|
Vsweep ${positive} ${negative} dc 0
${instance}
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
dc Vsweep 0 ${vdd} ${step}
rusage time tranpoints
let vds = v(${positive}) - v(${negative})
let ids = -i(Vsweep)
wrdata iv.txt vds ids
.endc
.end
