************************************************************************
* Ixthal cell TH23W2: CDL written by netlist/thgen.tcl from the threshold function
* m=2 weights {2 1 1}, sizing entry 'default' (never from a layout).
* go_data form: A+B*C. Feedback devices next to the rails.
* Each w is the device's total width, whatever number of fingers the layout draws it with.
* Ports: inputs, output, VDD, VSS.
************************************************************************

.SUBCKT TH23W2 A B C Z VDD VSS
*.PININFO A:I B:I C:I Z:O VDD:B VSS:B
* network go_null
MP0 X A n1 VDD sg13_lv_pmos m=1 w=1.12u l=130.00n ng=1
MP1 n1 B n2 VDD sg13_lv_pmos m=1 w=1.12u l=130.00n ng=1
MP2 n2 C VDD VDD sg13_lv_pmos m=1 w=1.12u l=130.00n ng=1
* network hold_null
MP3 X A n4 VDD sg13_lv_pmos m=1 w=1.12u l=130.00n ng=1
MP4 n4 B n3 VDD sg13_lv_pmos m=1 w=1.12u l=130.00n ng=1
MP5 n4 C n3 VDD sg13_lv_pmos m=1 w=1.12u l=130.00n ng=1
* network fb_p
MP6 n3 Z VDD VDD sg13_lv_pmos m=1 w=1.12u l=130.00n ng=1
* network go_data
MN0 X A VSS VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
MN1 X B n5 VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
MN2 n5 C VSS VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
* network hold_data
MN3 X A n6 VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
MN4 X B n6 VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
MN5 X C n6 VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
* network fb_n
MN6 n6 Z VSS VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
* network out_p
MP7 Z X VDD VDD sg13_lv_pmos m=1 w=1.12u l=130.00n ng=1
* network out_n
MN7 Z X VSS VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
.ENDS
