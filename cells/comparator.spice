* StrongARM comparator with SR latch

.subckt comparator_nand2 VDD VSS A B Z
MNA Z A X VSS sg13_lv_nmos w=1u l=0.13u ng=1
MNB X B VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1
MPA Z A VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1
MPB Z B VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1
.ends

.subckt comparator_inv VDD VSS A Z
MN Z A VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
MP Z A VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1
.ends

.subckt comparator VDDA VSSA INP INN LAT Y YB

* Tail and input pair
* tail sized for a fast first phase at 1.08 V and -40 C
MT TAIL LAT VSSA VSSA sg13_lv_nmos w=4u l=0.13u ng=2
* input pair, short L for speed, offset is shaped by the loop
MIP DP INP TAIL VSSA sg13_lv_nmos w=4u l=0.13u ng=2
MIN DN INN TAIL VSSA sg13_lv_nmos w=4u l=0.13u ng=2

* Regenerative pair
MNP OM OP DP VSSA sg13_lv_nmos w=2u l=0.13u ng=1
MNN OP OM DN VSSA sg13_lv_nmos w=2u l=0.13u ng=1
MPP OM OP VDDA VDDA sg13_lv_pmos w=2u l=0.13u ng=1
MPN OP OM VDDA VDDA sg13_lv_pmos w=2u l=0.13u ng=1

* Precharge while LAT is low
MRP OM LAT VDDA VDDA sg13_lv_pmos w=1u l=0.13u ng=1
MRN OP LAT VDDA VDDA sg13_lv_pmos w=1u l=0.13u ng=1
* inner nodes too, so no charge is left from the last decision
MRDP DP LAT VDDA VDDA sg13_lv_pmos w=0.5u l=0.13u ng=1
MRDN DN LAT VDDA VDDA sg13_lv_pmos w=0.5u l=0.13u ng=1

* Buffer both outputs
* The latch loads its inputs by state, which gave several mV of hysteresis
* when it hung on the regenerative nodes directly.
XBM1 VDDA VSSA OM OMB comparator_inv
XBM2 VDDA VSSA OMB SM comparator_inv
XBP1 VDDA VSSA OP OPB comparator_inv
XBP2 VDDA VSSA OPB SP comparator_inv

* Hold the decision
* OM falls when INP is above INN and sets Y.
XSY VDDA VSSA SM YB Y comparator_nand2
XSYB VDDA VSSA SP Y YB comparator_nand2

.ends
