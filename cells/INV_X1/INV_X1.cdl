************************************************************************
* Ixthal cell INV_X1: CDL written by netlist/thgen.tcl from its function
* Y = !(A) (an inverter), sizing entry 'default', networks out_p and out_n
* (never from a layout). Ports: input, output, VDD, VSS.
************************************************************************

.SUBCKT INV_X1 A Y VDD VSS
*.PININFO A:I Y:O VDD:B VSS:B
* network out_p
MP0 Y A VDD VDD sg13_lv_pmos m=1 w=1.12u l=130.00n ng=1
* network out_n
MN0 Y A VSS VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
.ENDS
