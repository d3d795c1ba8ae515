************************************************************************
* Ixthal cell TH34W2: CDL written by netlist/thgen.tcl from the threshold function
* m=3 weights {2 1 1 1}, sizing entry 'default' (never from a layout).
* go_data form: A*(B+C+D)+B*C*D. Feedback devices next to the rails.
* Each w is the device's total width, whatever number of fingers the layout draws it with.
* Ports: inputs, output, VDD, VSS.
************************************************************************

.SUBCKT TH34W2 A B C D Z VDD VSS
*.PININFO A:I B:I C:I D:I Z:O VDD:B VSS:B
* network go_null
MP0 X A n1 VDD sg13_lv_pmos m=1 w=1.12u l=130.00n ng=1
MP1 n1 B n2 VDD sg13_lv_pmos m=1 w=1.12u l=130.00n ng=1
MP2 n2 C n3 VDD sg13_lv_pmos m=1 w=1.12u l=130.00n ng=1
MP3 n3 D VDD VDD sg13_lv_pmos m=1 w=1.12u l=130.00n ng=1
* network hold_null
MP4 X A n5 VDD sg13_lv_pmos m=1 w=1.12u l=130.00n ng=1
MP5 X B n6 VDD sg13_lv_pmos m=1 w=1.12u l=130.00n ng=1
MP6 n6 C n7 VDD sg13_lv_pmos m=1 w=1.12u l=130.00n ng=1
MP7 n7 D n5 VDD sg13_lv_pmos m=1 w=1.12u l=130.00n ng=1
MP8 n5 B n4 VDD sg13_lv_pmos m=1 w=1.12u l=130.00n ng=1
MP9 n5 C n4 VDD sg13_lv_pmos m=1 w=1.12u l=130.00n ng=1
MP10 n5 D n4 VDD sg13_lv_pmos m=1 w=1.12u l=130.00n ng=1
* network fb_p
MP11 n4 Z VDD VDD sg13_lv_pmos m=1 w=1.12u l=130.00n ng=1
* network go_data
MN0 X A n8 VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
MN1 n8 B VSS VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
MN2 n8 C VSS VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
MN3 n8 D VSS VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
MN4 X B n9 VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
MN5 n9 C n10 VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
MN6 n10 D VSS VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
* network hold_data
MN7 X A n11 VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
MN8 X B n11 VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
MN9 X C n11 VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
MN10 X D n11 VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
* network fb_n
MN11 n11 Z VSS VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
* network out_p
MP12 Z X VDD VDD sg13_lv_pmos m=1 w=1.12u l=130.00n ng=1
* network out_n
MN12 Z X VSS VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
.ENDS
