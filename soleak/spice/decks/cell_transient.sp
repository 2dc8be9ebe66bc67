* ${title}
.lib cornerMOSlv.lib mos_${process}
.include ${netlist}
.temp ${temp}
.options trtol=0.05
vdd vdd 0 ${vdd}
vss vss 0 0
${body}
.tran ${step} ${stop}
${measures}
.control
set num_threads=1
run
.endc
.end
