* Folded-cascode OTA for the first integrator
.subckt ota1 VDDA VSSA INP INN OUTP OUTN IBIAS VCMO PH1 PH1B PH2 PH2B RST RSTB PD PDB

* bias distribution
xmn0 IBIAS IBIAS VSSA VSSA sg13_lv_nmos w=5u l=0.5u ng=1 $ takes 10 uA, 2 uA/um
xmn1 vbp IBIAS VSSA VSSA sg13_lv_nmos w=5u l=0.5u ng=1 $ 10 uA into the PMOS diode
xmp0 vbp vbp VDDA VDDA sg13_lv_pmos w=20u l=0.5u ng=4 $ 0.5 uA/um for low Vdsat

* PMOS cascode bias
xmn2 vcasp IBIAS VSSA VSSA sg13_lv_nmos w=2.5u l=0.5u ng=1 $ 5 uA
xmpcd vcasp vcasp spc VDDA sg13_lv_pmos w=8u l=0.3u ng=2 $ same density as the cascodes
xrp VDDA spc VSSA rppd w=0.5u l=69u $ 36 kohm, 0.18 V across the top sources

* fold-node reference for the boosters
xmp1 vrefx vbp VDDA VDDA sg13_lv_pmos w=10u l=0.5u ng=2 $ 5 uA
xrx vrefx VSSA VSSA rppd w=0.5u l=69u $ 0.18 V, tracks the sink Vdsat

* nominal control level
xmrt rtop vbp VDDA VDDA sg13_lv_pmos w=21.6u l=0.5u ng=4 $ half tail plus top scaled 1/8, plus 8 % for the tail Vds
xmrc vnom vcasp rtop VDDA sg13_lv_pmos w=5u l=0.3u ng=1 $ gives rtop the Vds of the tops
xrnom vnom rnom VSSA rppd w=0.5u l=19u $ drops 0.1 V so the replica sees the fold-node Vds
xmrn rnom vnom VSSA VSSA sg13_lv_nmos w=5u l=0.5u ng=1 $ sink scaled 1/8

* booster cascode bias
xmp2 vcb vbp VDDA VDDA sg13_lv_pmos w=8u l=0.5u ng=2 $ 4 uA
xmncb vcb vcb VSSA VSSA sg13_lv_nmos w=1u l=2u ng=1 $ weak diode sets the booster fold nodes

* input pair and tail
xmt tail vbp VDDA VDDA sg13_lv_pmos w=220u l=0.5u ng=22 $ 110 uA
xmip xm INP tail VDDA sg13_lv_pmos w=60u l=0.5u ng=6 $ gm for 70 MHz on 1.85 pF, area for flicker
xmin xp INN tail VDDA sg13_lv_pmos w=60u l=0.5u ng=6 $ matches xmip

* folded cascode
xmsp xp vctl VSSA VSSA sg13_lv_nmos w=40u l=0.5u ng=8 $ 80 uA, 25 uA left for the branch
xmsm xm vctl VSSA VSSA sg13_lv_nmos w=40u l=0.5u ng=8 $ matches xmsp
xmcp OUTP gbp xp VSSA sg13_lv_nmos w=16u l=0.3u ng=4 $ short L keeps Vdsat low
xmcm OUTN gbm xm VSSA sg13_lv_nmos w=16u l=0.3u ng=4 $ matches xmcp
xmpcp OUTP vcg tp VDDA sg13_lv_pmos w=40u l=0.3u ng=8 $ 0.63 uA/um
xmpcm OUTN vcg tm VDDA sg13_lv_pmos w=40u l=0.3u ng=8 $ matches xmpcp
xmtp tp vbp VDDA VDDA sg13_lv_pmos w=50u l=0.5u ng=10 $ 25 uA
xmtm tm vbp VDDA VDDA sg13_lv_pmos w=50u l=0.5u ng=10 $ matches xmtp

* booster for the OUTP cascode
xmbtp bsp vbp VDDA VDDA sg13_lv_pmos w=16u l=0.5u ng=4 $ 8 uA
xmbap fap xp bsp VDDA sg13_lv_pmos w=4u l=0.3u ng=1 $ gm for about 200 MHz on the cascode gate
xmbbp fbp vrefx bsp VDDA sg13_lv_pmos w=4u l=0.3u ng=1
xmbnap fap IBIAS VSSA VSSA sg13_lv_nmos w=4u l=0.5u ng=1 $ 8 uA
xmbnbp fbp IBIAS VSSA VSSA sg13_lv_nmos w=4u l=0.5u ng=1
xmbcap gbp vcb fap VSSA sg13_lv_nmos w=4u l=0.3u ng=1
xmbcbp dbp vcb fbp VSSA sg13_lv_nmos w=4u l=0.3u ng=1
xmbpap gbp dbp VDDA VDDA sg13_lv_pmos w=8u l=0.5u ng=2 $ 4 uA
xmbpbp dbp dbp VDDA VDDA sg13_lv_pmos w=8u l=0.5u ng=2

* booster for the OUTN cascode
xmbtm bsm vbp VDDA VDDA sg13_lv_pmos w=16u l=0.5u ng=4
xmbam fam xm bsm VDDA sg13_lv_pmos w=4u l=0.3u ng=1
xmbbm fbm vrefx bsm VDDA sg13_lv_pmos w=4u l=0.3u ng=1
xmbnam fam IBIAS VSSA VSSA sg13_lv_nmos w=4u l=0.5u ng=1
xmbnbm fbm IBIAS VSSA VSSA sg13_lv_nmos w=4u l=0.5u ng=1
xmbcam gbm vcb fam VSSA sg13_lv_nmos w=4u l=0.3u ng=1
xmbcbm dbm vcb fbm VSSA sg13_lv_nmos w=4u l=0.3u ng=1
xmbpam gbm dbm VDDA VDDA sg13_lv_pmos w=8u l=0.5u ng=2
xmbpbm dbm dbm VDDA VDDA sg13_lv_pmos w=8u l=0.5u ng=2

* common-mode feedback capacitors
xccp vctl OUTP cap_cmim w=11.5u l=11.5u $ 200 fF, above the 0.2 pF of sink gates
xccm vctl OUTN cap_cmim w=11.5u l=11.5u
xcrp crpc crpo cap_cmim w=4.5u l=4.5u $ 30 fF, its 2.2 Mohm switched load limits the gain
xcrm crmc crmo cap_cmim w=4.5u l=4.5u

* refresh switches, phase 1
xs1pn crpo PH1 VCMO VSSA sg13_lv_nmos w=0.5u l=0.13u ng=1
xs1pp crpo PH1B VCMO VDDA sg13_lv_pmos w=1u l=0.13u ng=1
xs1mn crmo PH1 VCMO VSSA sg13_lv_nmos w=0.5u l=0.13u ng=1
xs1mp crmo PH1B VCMO VDDA sg13_lv_pmos w=1u l=0.13u ng=1
xs1cp crpc PH1 vnom VSSA sg13_lv_nmos w=0.5u l=0.13u ng=1
xs1cm crmc PH1 vnom VSSA sg13_lv_nmos w=0.5u l=0.13u ng=1

* refresh switches, phase 2
xs2pn crpo PH2 OUTP VSSA sg13_lv_nmos w=0.5u l=0.13u ng=1
xs2pp crpo PH2B OUTP VDDA sg13_lv_pmos w=1u l=0.13u ng=1
xs2mn crmo PH2 OUTN VSSA sg13_lv_nmos w=0.5u l=0.13u ng=1
xs2mp crmo PH2B OUTN VDDA sg13_lv_pmos w=1u l=0.13u ng=1
xs2cp crpc PH2 vctl VSSA sg13_lv_nmos w=0.5u l=0.13u ng=1
xs2cm crmc PH2 vctl VSSA sg13_lv_nmos w=0.5u l=0.13u ng=1

* reset preset of the control node
xsrn vctl RST vnom VSSA sg13_lv_nmos w=1u l=0.13u ng=1
xsrp vctl RSTB vnom VDDA sg13_lv_pmos w=2u l=0.13u ng=1

* output branches off in reset
* Reset ties the outputs to VCMO, so any common-mode current left in the branches would
* load the shared divider. Both cascodes are turned off instead.
xsrc1 vcg RSTB vcasp VSSA sg13_lv_nmos w=1u l=0.13u ng=1
xsrc2 vcg RST vcasp VDDA sg13_lv_pmos w=2u l=0.13u ng=1
xsrc3 vcg RSTB VDDA VDDA sg13_lv_pmos w=1u l=0.13u ng=1
xsrc4 gbp RST VSSA VSSA sg13_lv_nmos w=1u l=0.13u ng=1
xsrc5 gbm RST VSSA VSSA sg13_lv_nmos w=1u l=0.13u ng=1

* power-down clamps
xpd1 IBIAS PD VSSA VSSA sg13_lv_nmos w=0.5u l=0.13u ng=1
xpd2 vbp PDB VDDA VDDA sg13_lv_pmos w=1u l=0.13u ng=1
xpd3 vcasp PDB VDDA VDDA sg13_lv_pmos w=1u l=0.13u ng=1
xpd11 vcg PDB VDDA VDDA sg13_lv_pmos w=1u l=0.13u ng=1
xpd4 vctl PD VSSA VSSA sg13_lv_nmos w=0.5u l=0.13u ng=1
xpd5 gbp PD VSSA VSSA sg13_lv_nmos w=0.5u l=0.13u ng=1
xpd6 gbm PD VSSA VSSA sg13_lv_nmos w=0.5u l=0.13u ng=1
xpd7 vcb PD VSSA VSSA sg13_lv_nmos w=0.5u l=0.13u ng=1
xpd8 OUTP PD VSSA VSSA sg13_lv_nmos w=0.5u l=0.13u ng=1
xpd9 OUTN PD VSSA VSSA sg13_lv_nmos w=0.5u l=0.13u ng=1
xpd10 vnom PD VSSA VSSA sg13_lv_nmos w=0.5u l=0.13u ng=1
.ends ota1
