* made-up subcircuits for the netlist tests
.subckt made_inverter Y A VDD VSS
XN0 Y A VSS VSS sg13_lv_nmos w=1u l=130n ng=1
XP0 Y A VDD VDD sg13_lv_pmos w=2u l=130n ng=1
.ends
.subckt made_two_pulldowns Y A B VDD VSS
XN0 Y A VSS VSS sg13_lv_nmos w=1u l=130n ng=1
XN1 Y B VSS VSS sg13_lv_nmos w=1u l=130n ng=1
XP0 Y A net1 VDD sg13_lv_pmos w=2u l=130n ng=1
XP1 net1 B VDD VDD sg13_lv_pmos w=2u l=130n ng=1
.ends
.subckt made_bare_parameter Y A VDD VSS
XN0 Y A VSS VSS sg13_lv_nmos w=1u l=130n ng
XP0 Y A VDD VDD sg13_lv_pmos w=2u l=130n ng=1
.ends
.subckt made_buffer Y A VDD VSS
XN0 net1 A VSS VSS sg13_lv_nmos w=1u l=130n ng=1
XP0 net1 A VDD VDD sg13_lv_pmos w=2u l=130n ng=1
XN1 Y net1 VSS VSS sg13_lv_nmos w=1u l=130n ng=1
XP1 Y net1 VDD VDD sg13_lv_pmos w=2u l=130n ng=1
.ends
.subckt made_parallel_stack Y A B C VDD VSS
XN0 net1 A VSS VSS sg13_lv_nmos w=1u l=130n ng=1
XP0 net1 A VDD VDD sg13_lv_pmos w=2u l=130n ng=1
XN1 Y net1 VSS VSS sg13_lv_nmos w=1u l=130n ng=1
XN2 Y B net2 VSS sg13_lv_nmos w=1u l=130n ng=1
XN3 net2 C VSS VSS sg13_lv_nmos w=1u l=130n ng=1
XP1 Y net1 VDD VDD sg13_lv_pmos w=2u l=130n ng=1
.ends
