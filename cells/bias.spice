* Beta-multiplier bias
.subckt bias VDDA VSSA PD PDB VCMO VCMI VCMC IB1 IB2 IB3

* beta multiplier
xmp1 vnb vpb VDDA VDDA sg13_lv_pmos w=10u l=1u ng=2 $ 0.5 uA/um, low Vdsat
xmp2 vpb vpb VDDA VDDA sg13_lv_pmos w=10u l=1u ng=2 $ matches xmp1
xmn1 vnb vnb foot VSSA sg13_lv_nmos w=4u l=1u ng=1 $ unit device of the ratio
xmn2 vpb vnb vsrc VSSA sg13_lv_nmos w=32u l=1u ng=8 $ ratio 8 sets Vt ln(8) across rs
xrs vsrc foot VSSA rppd w=1u l=84u $ about 5 uA per branch

* start-up
xms1 st PD VDDA VDDA sg13_lv_pmos w=0.15u l=20u ng=1 $ weak pull-up, off in power-down
xms2 st vnb VSSA VSSA sg13_lv_nmos w=2u l=0.5u ng=1 $ overrides xms1 once running
xms3 vpb st vnb VSSA sg13_lv_nmos w=1u l=0.3u ng=1 $ kicks the loop out of zero current
xms4 st PD VSSA VSSA sg13_lv_nmos w=0.5u l=0.13u ng=1

* power-down clamps
* The footer opens in power-down, so the off NMOS of the core are stacked over it. A single off
* NMOS with the full supply across it leaks about 10 nA/um at ff_hot.
xmf foot PDB VSSA VSSA sg13_lv_nmos w=4u l=0.13u ng=1 $ 0.3 % of the rs drop
xmd1 vpb PDB VDDA VDDA sg13_lv_pmos w=1u l=0.13u ng=1
xmd2 vnb PD VSSA VSSA sg13_lv_nmos w=1u l=0.13u ng=1

* bias current outputs
xmo1 IB1 vpb VDDA VDDA sg13_lv_pmos w=20u l=1u ng=4 $ 10 uA for ota1
xmo2 IB2 vpb VDDA VDDA sg13_lv_pmos w=8u l=1u ng=2 $ 4 uA for ota2
xmo3 IB3 vpb VDDA VDDA sg13_lv_pmos w=8u l=1u ng=2 $ 4 uA for ota2

* common-mode divider
xmdiv top PD VDDA VDDA sg13_lv_pmos w=40u l=0.5u ng=8 $ 0.5 % drop at 15 uA, long for low leakage
xr1 top VCMC VSSA rppd w=1u l=77u $ 20 kohm per quarter, 15 uA total
xr2 VCMC VCMO VSSA rppd w=1u l=77u
xr3 VCMO VCMI VSSA rppd w=1u l=77u
xr4 VCMI VSSA VSSA rppd w=1u l=77u

* decoupling
xc1 VCMO VSSA cap_cmim w=60u l=60u $ 5.4 pF, 0.1 us with the divider
xc2 VCMI VSSA cap_cmim w=60u l=60u $ 5.4 pF against sampling kicks
xc3 VCMC VSSA cap_cmim w=40u l=40u $ 2.4 pF
.ends bias
