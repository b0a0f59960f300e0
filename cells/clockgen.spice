* Two-phase clock generator

.subckt clockgen_inv VDD VSS A Z wn=0.5u wp=1.2u
xn Z A VSS VSS sg13_lv_nmos w={wn} l=0.13u
xp Z A VDD VDD sg13_lv_pmos w={wp} l=0.13u
.ends clockgen_inv

.subckt clockgen_nand2 VDD VSS A B Z
xna Z A mid VSS sg13_lv_nmos w=1u l=0.13u  $ stack doubled for an inverter-like pull-down
xnb mid B VSS VSS sg13_lv_nmos w=1u l=0.13u
xpa Z A VDD VDD sg13_lv_pmos w=1.2u l=0.13u
xpb Z B VDD VDD sg13_lv_pmos w=1.2u l=0.13u
.ends clockgen_nand2

.subckt clockgen_nor2 VDD VSS A B Z
xna Z A VSS VSS sg13_lv_nmos w=0.5u l=0.13u
xnb Z B VSS VSS sg13_lv_nmos w=0.5u l=0.13u
xpa mid A VDD VDD sg13_lv_pmos w=2.4u l=0.13u  $ stack doubled for an inverter-like pull-up
xpb Z B mid VDD sg13_lv_pmos w=2.4u l=0.13u
.ends clockgen_nor2

* RC delay, same polarity
.subckt clockgen_delay VDD VSS A Z rl=32u
xdrive VDD VSS A slow clockgen_inv
xr slow node VSS rppd w=0.5u l={rl}  $ rppd and MIM set the delay, not gate corners
xc node VSS cap_cmim w=8u l=8u  $ about 96 fF
xsquare VDD VSS node Z clockgen_inv
.ends clockgen_delay

.subckt clockgen VDDD VSSD CLK EN P1 P1D P2 P2D

* square up the clock
xcki VDDD VSSD CLK CKB clockgen_inv
xck VDDD VSSD CKB CK clockgen_inv

* gate with the enable
* EN changes just after a rising edge while both phases are low, so no runt pulse is cut.
xga VDDD VSSD CK EN AN clockgen_nand2
xgb VDDD VSSD CKB EN BN clockgen_nand2

* cross-coupled non-overlap
xna VDDD VSSD AN F2 X1 clockgen_nor2
xnb VDDD VSSD BN F1 X2 clockgen_nor2

* phase 1 outputs and delays
xa1 VDDD VSSD X1 A1 clockgen_inv wn=1.5u wp=3.6u  $ drives the wider P1 buffer
xa2 VDDD VSSD A1 P1 clockgen_inv wn=4u wp=9.6u  $ 0.1 ns edges into the drivers and both input gates
xad VDDD VSSD A1 D1 clockgen_delay rl=32u  $ about 1.5 ns of phase delay at tt
xadb VDDD VSSD D1 P1D clockgen_inv wn=1.5u wp=3.6u
xaf VDDD VSSD P1D F1 clockgen_delay rl=64u  $ gap above 3 ns at ff_hot

* phase 2 outputs and delays
xb1 VDDD VSSD X2 B1 clockgen_inv wn=1u wp=2.4u
xb2 VDDD VSSD B1 P2 clockgen_inv wn=1.5u wp=3.6u
xbd VDDD VSSD B1 D2 clockgen_delay rl=32u
xbdb VDDD VSSD D2 P2D clockgen_inv wn=1.5u wp=3.6u
xbf VDDD VSSD P2D F2 clockgen_delay rl=48u  $ phi1 starts early for the input sample, gap above 3 ns at ff_hot
.ends clockgen
