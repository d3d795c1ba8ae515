************************************************************************
* Ixthal cell TH23S: CDL written by netlist/thgen.tcl from the threshold function
* m=2 weights {1 1 1}, sizing entry 'schmitt' (never from a layout).
* go_data form: A*(B+C)+B*C. Feedback devices next to the rails.
* Output stage: single-sided Schmitt stage (NCL soft-error paper, section IV.A, Schmitt-trigger figure):
* out_p two PMOS in series (gate X), out_n one NMOS (gate X), Ms (schmitt_s, PMOS, gate Z) from
* the out_p midpoint to VSS: it lowers the input-falling threshold, against X dipping while Z is low.
* Each w is the device's total width, whatever number of fingers the layout draws it with.
* Ports: inputs, output, VDD, VSS.
************************************************************************

.SUBCKT TH23S A B C Z VDD VSS
*.PININFO A:I B:I C:I Z:O VDD:B VSS:B
* network go_null
MP0 X A n1 VDD sg13_lv_pmos m=1 w=1.12u l=130.00n ng=1
MP1 n1 B n2 VDD sg13_lv_pmos m=1 w=1.12u l=130.00n ng=1
MP2 n2 C VDD VDD sg13_lv_pmos m=1 w=1.12u l=130.00n ng=1
* network hold_null
MP3 X A n4 VDD sg13_lv_pmos m=1 w=1.12u l=130.00n ng=1
MP4 X B n5 VDD sg13_lv_pmos m=1 w=1.12u l=130.00n ng=1
MP5 n5 C n4 VDD sg13_lv_pmos m=1 w=1.12u l=130.00n ng=1
MP6 n4 B n3 VDD sg13_lv_pmos m=1 w=1.12u l=130.00n ng=1
MP7 n4 C n3 VDD sg13_lv_pmos m=1 w=1.12u l=130.00n ng=1
* network fb_p
MP8 n3 Z VDD VDD sg13_lv_pmos m=1 w=2.24u l=130.00n ng=1
* network go_data
MN0 X A n6 VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
MN1 n6 B VSS VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
MN2 n6 C VSS VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
MN3 X B n7 VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
MN4 n7 C VSS VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
* network hold_data
MN5 X A n8 VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
MN6 X B n8 VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
MN7 X C n8 VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
* network fb_n
MN8 n8 Z VSS VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
* network out_p
MP9 Z X n9 VDD sg13_lv_pmos m=1 w=1.12u l=130.00n ng=1
MP10 n9 X VDD VDD sg13_lv_pmos m=1 w=1.12u l=130.00n ng=1
* network out_n
MN9 Z X VSS VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
* network schmitt_s
MP11 n9 Z VSS VDD sg13_lv_pmos m=1 w=3.36u l=130.00n ng=1
.ENDS
