* Switch drivers

.subckt drivers_inv VDD VSS A Z wn=1.6u wp=4u
xn Z A VSS VSS sg13_lv_nmos w={wn} l=0.13u  $ 0.2 to 1 ns into 100 fF over the corners
xp Z A VDD VDD sg13_lv_pmos w={wp} l=0.13u
.ends drivers_inv

.subckt drivers_nand2 VDD VSS A B Z
xna Z A mid VSS sg13_lv_nmos w=3u l=0.13u  $ drives the XB gates and the X inverter
xnb mid B VSS VSS sg13_lv_nmos w=3u l=0.13u
xpa Z A VDD VDD sg13_lv_pmos w=3u l=0.13u
xpb Z B VDD VDD sg13_lv_pmos w=3u l=0.13u
.ends drivers_nand2

.subckt drivers_nand3 VDD VSS A B C Z
xna Z A mid1 VSS sg13_lv_nmos w=4u l=0.13u  $ stack of three near the nand2 pull-down
xnb mid1 B mid2 VSS sg13_lv_nmos w=4u l=0.13u
xnc mid2 C VSS VSS sg13_lv_nmos w=4u l=0.13u
xpa Z A VDD VDD sg13_lv_pmos w=3u l=0.13u
xpb Z B VDD VDD sg13_lv_pmos w=3u l=0.13u
xpc Z C VDD VDD sg13_lv_pmos w=3u l=0.13u
.ends drivers_nand3

.subckt drivers_oai21 VDD VSS A B C Z
xna Z A mid VSS sg13_lv_nmos w=16u l=0.13u  $ stack of two into 0.56 pF of PMOS gate
xnb Z B mid VSS sg13_lv_nmos w=16u l=0.13u
xnc mid C VSS VSS sg13_lv_nmos w=16u l=0.13u
xpa up A VDD VDD sg13_lv_pmos w=12u l=0.13u  $ stack of two, rises after B has fallen
xpb Z B up VDD sg13_lv_pmos w=12u l=0.13u
xpc Z C VDD VDD sg13_lv_pmos w=6u l=0.13u  $ static window level
.ends drivers_oai21

.subckt drivers_nor3 VDD VSS A B C Z
xna Z A VSS VSS sg13_lv_nmos w=0.5u l=0.13u  $ static mode levels, slow edges are fine
xnb Z B VSS VSS sg13_lv_nmos w=0.5u l=0.13u
xnc Z C VSS VSS sg13_lv_nmos w=0.5u l=0.13u
xpa mid1 A VDD VDD sg13_lv_pmos w=2u l=0.13u
xpb mid2 B mid1 VDD sg13_lv_pmos w=2u l=0.13u
xpc Z C mid2 VDD sg13_lv_pmos w=2u l=0.13u
.ends drivers_nor3

.subckt drivers_latch VDD VSS D G GB Q
xtn X G D VSS sg13_lv_nmos w=0.5u l=0.13u  $ transparent while G is high
xtp X GB D VDD sg13_lv_pmos w=0.5u l=0.13u
xi1 VDD VSS X XB drivers_inv wn=0.5u wp=1.2u
xi2 VDD VSS XB Q drivers_inv wn=0.5u wp=1.2u
xfn X GB Q VSS sg13_lv_nmos w=0.3u l=0.13u  $ weak keeper, closes the loop only
xfp X G Q VDD sg13_lv_pmos w=0.3u l=0.13u
.ends drivers_latch

.subckt drivers VDDD VSSD P1 P1D P2 P2D Y RST1 RST23 FWIN SWIN PWIN PD CHOP
+ T1 T1B SF SFB SS SSB SZ SZB T2 T2B DP DPB DN DNB R1 R1B
+ U1 U1B U1D U1DB U2 U2B U2D U2DB R23 R23B C1 C1B C1D C1DB C2 C2B
+ LAT PDA PDAB CH CHB

* decode the mode
xactb VDDD VSSD FWIN SWIN PWIN ACTB drivers_nor3
xact VDDD VSSD ACTB ACT drivers_inv wn=0.5u wp=1.2u
xyb VDDD VSSD Y YB drivers_inv wn=0.5u wp=1.2u

* hold the mode for phi2 from the fall of P1
* The sequencer moves the mode levels about 0.4 ns after the rising CLK edge, while P2D still
* runs for about 1.5 ns. Latching them while P1 is high gives each phi2 the mode of its own clock.
xlact VDDD VSSD ACT C1 C1B ACT2 drivers_latch
xlpwin VDDD VSSD PWIN C1 C1B PWIN2 drivers_latch

* first integrator
* Each XB is the gate output and X one inverter later, about 50 ps behind.
xgt1 VDDD VSSD P1 ACT T1B drivers_nand2
xot1 VDDD VSSD T1B T1 drivers_inv

* input gates, on with P1 and off with P1D
* Only their opening must follow the top-plate switch, so they turn on with it, and the input
* sample no longer loses the lag of P1D and the slow edge of a delayed driver.
xgsf VDDD VSSD P1 P1D FWIN SFB drivers_oai21
xosf VDDD VSSD SFB SF drivers_inv wn=6u wp=15u  $ 0.4 pF of NMOS gate
xgss VDDD VSSD P1 P1D SWIN SSB drivers_oai21
xoss VDDD VSSD SSB SS drivers_inv wn=6u wp=15u

xgsz VDDD VSSD P1D PWIN SZB drivers_nand2
xosz VDDD VSSD SZB SZ drivers_inv
xgt2 VDDD VSSD P2 ACT2 T2B drivers_nand2
xot2 VDDD VSSD T2B T2 drivers_inv
xgdp VDDD VSSD P2D ACT2 Y DPB drivers_nand3
xodp VDDD VSSD DPB DP drivers_inv
xgdn VDDD VSSD P2D ACT2 YB DNB drivers_nand3
xodn VDDD VSSD DNB DN drivers_inv
xgr1 VDDD VSSD RST1 R1B drivers_inv
xor1 VDDD VSSD R1B R1 drivers_inv

* second and third integrators
xgu1 VDDD VSSD P1 PWIN U1B drivers_nand2
xou1 VDDD VSSD U1B U1 drivers_inv
xgu1d VDDD VSSD P1D PWIN U1DB drivers_nand2
xou1d VDDD VSSD U1DB U1D drivers_inv
xgu2 VDDD VSSD P2 PWIN2 U2B drivers_nand2
xou2 VDDD VSSD U2B U2 drivers_inv
xgu2d VDDD VSSD P2D PWIN2 U2DB drivers_nand2
xou2d VDDD VSSD U2DB U2D drivers_inv
xgr23 VDDD VSSD RST23 R23B drivers_inv
xor23 VDDD VSSD R23B R23 drivers_inv

* summer and CMFB phases
xgc1 VDDD VSSD P1 C1B drivers_inv wn=2u wp=5u  $ 200 fF of summer and CMFB gates
xoc1 VDDD VSSD C1B C1 drivers_inv wn=2u wp=5u
xgc1d VDDD VSSD P1D C1DB drivers_inv wn=2u wp=5u
xoc1d VDDD VSSD C1DB C1D drivers_inv wn=2u wp=5u
xgc2 VDDD VSSD P2 C2B drivers_inv wn=2u wp=5u
xoc2 VDDD VSSD C2B C2 drivers_inv wn=2u wp=5u

* chopper state, moved only while P1 is high
* The sequencer toggles CHOP just after the rising CLK edge, before P1 rises, so the latch
* turns the OTA1 choppers over at the start of phi1, when no charge is transferred.
xlch VDDD VSSD CHOP C1 C1B CHL drivers_latch
xgch VDDD VSSD CHL CHB drivers_inv wn=4u wp=10u  $ drives the gates of OTA1's four choppers
xoch VDDD VSSD CHB CH drivers_inv wn=4u wp=10u

* comparator clock, rising at the fall of P1
xlat VDDD VSSD C1 LAT drivers_inv wn=0.8u wp=2u

* power-down levels
xgpd VDDD VSSD PD PDAB drivers_inv wn=0.5u wp=1.2u
xopd VDDD VSSD PDAB PDA drivers_inv wn=0.5u wp=1.2u
.ends drivers
