************************************************************************
* Ixthal cell TH13: CDL written by netlist/thgen.tcl from the threshold function
* m=1 weights {1 1 1}, sizing entry 'default' (never from a layout).
* go_data form: A+B+C. Static form (every input alone reaches the threshold):
* a NOR and the output inverter, no hold networks, no feedback pair.
* Each w is the device's total width, whatever number of fingers the layout draws it with.
* Ports: inputs, output, VDD, VSS.
************************************************************************

.SUBCKT TH13 A B C Z VDD VSS
*.PININFO A:I B:I C:I Z:O VDD:B VSS:B
* network go_null
MP0 X A n1 VDD sg13_lv_pmos m=1 w=1.12u l=130.00n ng=1
MP1 n1 B n2 VDD sg13_lv_pmos m=1 w=1.12u l=130.00n ng=1
MP2 n2 C VDD VDD sg13_lv_pmos m=1 w=1.12u l=130.00n ng=1
* network go_data
MN0 X A VSS VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
MN1 X B VSS VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
MN2 X C VSS VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
* network out_p
MP3 Z X VDD VDD sg13_lv_pmos m=1 w=1.12u l=130.00n ng=1
* network out_n
MN3 Z X VSS VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
.ENDS
