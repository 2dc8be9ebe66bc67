* ${title}
.lib cornerMOSlv.lib mos_${process}
.include ${spice}
.temp ${temp}
* the default chgtol of 1e-14 C exceeds a pin's whole charge and leaves it out of the step control
.options chgtol=1e-18
vdd vdd 0 ${vdd}
vss vss 0 0
${body}
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran ${step} ${stop} 0 ${step}
rusage time tranpoints
${vectors}
wrdata ${waves} ${names}
.endc
.end
