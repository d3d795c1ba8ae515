************************************************************************
* Ixthal cell FILL_1: fill, 1 site(s), no devices.
* CDL written by netlist/thgen.tcl from netlist/cells.json. Ports: VDD, VSS.
************************************************************************

.SUBCKT FILL_1 VDD VSS
*.PININFO VDD:B VSS:B
.ENDS
