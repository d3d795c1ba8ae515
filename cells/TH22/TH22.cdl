************************************************************************
* Ixthal cell TH22: CDL written by netlist/thgen.tcl from the threshold function
* m=2 weights {1 1}, sizing entry 'default' (never from a layout).
* go_data form: A*B. Feedback devices next to the rails.
* Each w is the device's total width, whatever number of fingers the layout draws it with.
* Ports: inputs, output, VDD, VSS.
************************************************************************

.SUBCKT TH22 A B Z VDD VSS
*.PININFO A:I B:I Z:O VDD:B VSS:B
* network go_null
MP0 X A n1 VDD sg13_lv_pmos m=1 w=1.12u l=130.00n ng=1
MP1 n1 B VDD VDD sg13_lv_pmos m=1 w=1.12u l=130.00n ng=1
* network hold_null
MP2 X A n2 VDD sg13_lv_pmos m=1 w=1.12u l=130.00n ng=1
MP3 X B n2 VDD sg13_lv_pmos m=1 w=1.12u l=130.00n ng=1
* network fb_p
MP4 n2 Z VDD VDD sg13_lv_pmos m=1 w=1.12u l=130.00n ng=1
* network go_data
MN0 X A n3 VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
MN1 n3 B VSS VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
* network hold_data
MN2 X A n4 VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
MN3 X B n4 VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
* network fb_n
MN4 n4 Z VSS VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
* network out_p
MP5 Z X VDD VDD sg13_lv_pmos m=1 w=1.12u l=130.00n ng=1
* network out_n
MN5 Z X VSS VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
.ENDS
