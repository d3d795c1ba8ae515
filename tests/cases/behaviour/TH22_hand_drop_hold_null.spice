* Hand-written TH22 netlist with one Hold-NULL transistor (gate A) removed: the planted fault
* "one Hold-NULL transistor dropped" in hand-written form. Written by the project as a test input for
* the behaviour and drive gates; not an extraction of any layout. Otherwise as TH22_hand.spice.
.subckt TH22 A B Z VDD VSS
* Go-to-NULL: VDD - A - n1 - B - x_int
X0 n1 A VDD VDD sg13_lv_pmos w=1.12u l=0.13u
X1 x_int B n1 VDD sg13_lv_pmos w=1.12u l=0.13u
* Hold-NULL with its A device dropped (the planted fault, written into this file): VDD - Mp(Z) - n2 - B - x_int
X2 n2 Z VDD VDD sg13_lv_pmos w=1.12u l=0.13u
X4 x_int B n2 VDD sg13_lv_pmos w=1.12u l=0.13u
* Go-to-DATA: x_int - A - n3 - B - VSS
X5 x_int A n3 VSS sg13_lv_nmos w=0.74u l=0.13u
X6 n3 B VSS VSS sg13_lv_nmos w=0.74u l=0.13u
* Hold-DATA: x_int - (A | B) - n4 - Mn(Z) - VSS
X7 x_int A n4 VSS sg13_lv_nmos w=0.74u l=0.13u
X8 x_int B n4 VSS sg13_lv_nmos w=0.74u l=0.13u
X9 n4 Z VSS VSS sg13_lv_nmos w=0.74u l=0.13u
* output inverter
X10 Z x_int VDD VDD sg13_lv_pmos w=1.12u l=0.13u
X11 Z x_int VSS VSS sg13_lv_nmos w=0.74u l=0.13u
C0 x_int VSS 0.62f
C1 x_int VDD 0.41f
C2 Z VSS 0.35f
C3 A VSS 0.28f
C4 B VSS 0.28f
C5 n2 VDD 0.12f
C6 n4 VSS 0.10f
.ends
