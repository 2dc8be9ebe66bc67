* sg13g2_dfrbp_2 at typ_1p20V_25C, state !CLK&!D&RESET_B with IQ low: supply power by window
* run beside a copy of the kit's .spiceinit with PDK=ihp-sg13g2: ngspice -b leakage_settling.sp
.lib cornerMOSlv.lib mos_tt
.include sg13g2_stdcell.spice
.temp 25
vdd vdd 0 1.2
vclk clk 0 0
vd d 0 0
vrb rb 0 pwl(0 0 1n 0 1.03n 1.2)
x1 q qn clk d rb vdd 0 sg13g2_dfrbp_2
.tran 10p 20u 0 5n
.meas tran early avg par('-i(vdd)*1.2') from=25n to=35n
.meas tran middle avg par('-i(vdd)*1.2') from=200n to=300n
.meas tran late avg par('-i(vdd)*1.2') from=15u to=20u
.control
set num_threads=1
run
.endc
.end
