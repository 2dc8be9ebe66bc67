* soleak playback: ${device} (${model}) at ${corner}, ${width} um, driving ${fanout} gates of ${width} um, gate stepped on in ${ramp} s
.lib ${library} mos_${process}
.temp ${temp}
.option method=gear reltol=1e-5 abstol=1e-15 vntol=1e-8
Vrail rail 0 dc ${rail}
Vgate gate 0 pwl(0 ${gate_off} ${ramp} ${gate_on})
${driver}
${load}
.ic v(out)=${start}
.control
set num_threads=1
tran ${step} ${stop} 0 ${step}
rusage time tranpoints
meas tran t50 trig v(gate) val=${gate_middle} ${gate_edge}=1 targ v(out) val=${target} ${output_edge}=1
.endc
.end
