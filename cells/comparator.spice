* StrongARM comparator with SR latch

.subckt comparator_nand2 VDD VSS A B Z
xna Z A X VSS sg13_lv_nmos w=1u l=0.13u ng=1
xnb X B VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1
xpa Z A VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1
xpb Z B VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1
.ends

.subckt comparator_inv VDD VSS A Z
xn Z A VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
xp Z A VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1
.ends

.subckt comparator VDDA VSSA INP INN LAT Y YB

* Tail and input pair
* tail sized for a fast first phase at 1.08 V and -40 C
xt TAIL LAT VSSA VSSA sg13_lv_nmos w=4u l=0.13u ng=2
* input pair, short L for speed, offset is shaped by the loop
xip DP INP TAIL VSSA sg13_lv_nmos w=4u l=0.13u ng=2
xin DN INN TAIL VSSA sg13_lv_nmos w=4u l=0.13u ng=2

* Regenerative pair
xnp OM OP DP VSSA sg13_lv_nmos w=2u l=0.13u ng=1
xnn OP OM DN VSSA sg13_lv_nmos w=2u l=0.13u ng=1
xpp OM OP VDDA VDDA sg13_lv_pmos w=2u l=0.13u ng=1
xpn OP OM VDDA VDDA sg13_lv_pmos w=2u l=0.13u ng=1

* Precharge while LAT is low
xrp OM LAT VDDA VDDA sg13_lv_pmos w=1u l=0.13u ng=1
xrn OP LAT VDDA VDDA sg13_lv_pmos w=1u l=0.13u ng=1
* inner nodes too, so no charge is left from the last decision
xrdp DP LAT VDDA VDDA sg13_lv_pmos w=0.5u l=0.13u ng=1
xrdn DN LAT VDDA VDDA sg13_lv_pmos w=0.5u l=0.13u ng=1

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
