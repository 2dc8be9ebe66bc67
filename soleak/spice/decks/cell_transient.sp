* ${title}
.lib cornerMOSlv.lib mos_${process}
.include ${netlist}
.temp ${temp}
* trtol=0.1 and a 100 ps step limit; the manual gives their difference from a 5 ps step
.options trtol=0.1${options}
vdd vdd 0 ${vdd}
vss vss 0 0
${body}
.tran ${step} ${stop}
${measures}
* ngspice -b runs the .tran line itself after this block and prints its analysis time; a run
* command here would simulate the deck a second time
.control
set num_threads=1
.endc
.end
