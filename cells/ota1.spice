* Folded-cascode OTA for the first integrator
.subckt ota1 VDDA VSSA INP INN OUTP OUTN IBIAS VCMO CTL VNOM RST RSTB PD PDB

* bias distribution
xmn0 IBIAS IBIAS foot VSSA sg13_lv_nmos w=5u l=0.5u ng=1 $ takes 10 uA, 2 uA/um
xmn1 vbp IBIAS foot VSSA sg13_lv_nmos w=5u l=0.5u ng=1 $ 10 uA into the PMOS diode
xmp0 vbp vbp VDDA VDDA sg13_lv_pmos w=20u l=0.5u ng=4 $ 0.5 uA/um for low Vdsat

* PMOS cascode bias
xmn2 vcasp IBIAS foot VSSA sg13_lv_nmos w=2.5u l=0.5u ng=1 $ 5 uA
xmpcd vcasp vcasp spc VDDA sg13_lv_pmos w=8u l=0.3u ng=2 $ same density as the cascodes
xrp VDDA spc VSSA rppd w=0.5u l=100u $ 52 kohm, keeps the tops 20 mV out of triode at ss_cold

* fold-node reference for the boosters
xmp1 vrefx vbp VDDA VDDA sg13_lv_pmos w=10u l=0.5u ng=2 $ 5 uA
xrx vrefx VSSA VSSA rppd w=0.5u l=69u $ 0.18 V, tracks the sink Vdsat

* nominal control level
xmrt VNOM vbp VDDA VDDA sg13_lv_pmos w=19.6u l=0.5u ng=4 $ half tail plus top scaled 1/8, less 10 % for its larger Vds
xrnom VNOM rnom VSSA rppd w=0.5u l=19u $ drops 0.1 V so the replica sees the fold-node Vds
xmrn rnom VNOM VSSA VSSA sg13_lv_nmos w=5u l=0.5u ng=1 $ sink scaled 1/8

* booster cascode bias
xmp2 vcb vbp VDDA VDDA sg13_lv_pmos w=8u l=0.5u ng=2 $ 4 uA
xmncb vcb vcb VSSA VSSA sg13_lv_nmos w=1u l=2u ng=1 $ weak diode sets the booster fold nodes

* input pair and tail
xmt tail vbp VDDA VDDA sg13_lv_pmos w=220u l=0.5u ng=22 $ 110 uA
xmip xm INP tail VDDA sg13_lv_pmos w=60u l=0.5u ng=6 $ gm for 70 MHz on 1.85 pF, area for flicker
xmin xp INN tail VDDA sg13_lv_pmos w=60u l=0.5u ng=6 $ matches xmip

* folded cascode
xmsp xp CTL VSSA VSSA sg13_lv_nmos w=40u l=0.5u ng=8 $ 80 uA, 25 uA left for the branch
xmsm xm CTL VSSA VSSA sg13_lv_nmos w=40u l=0.5u ng=8 $ matches xmsp
xmcp OUTP gbp xp VSSA sg13_lv_nmos w=16u l=0.3u ng=4 $ short L keeps Vdsat low
xmcm OUTN gbm xm VSSA sg13_lv_nmos w=16u l=0.3u ng=4 $ matches xmcp
xmpcp OUTP vcasp tp VDDA sg13_lv_pmos w=40u l=0.3u ng=8 $ 0.63 uA/um
xmpcm OUTN vcasp tm VDDA sg13_lv_pmos w=40u l=0.3u ng=8 $ matches xmpcp
xmtp tp vbp VDDA VDDA sg13_lv_pmos w=50u l=0.5u ng=10 $ 25 uA
xmtm tm vbp VDDA VDDA sg13_lv_pmos w=50u l=0.5u ng=10 $ matches xmtp

* booster for the OUTP cascode
xmbtp bsp vbp VDDA VDDA sg13_lv_pmos w=16u l=0.5u ng=4 $ 8 uA
xmbap fap xp bsp VDDA sg13_lv_pmos w=4u l=0.3u ng=1 $ gm for about 200 MHz on the cascode gate
xmbbp fbp vrefx bsp VDDA sg13_lv_pmos w=4u l=0.3u ng=1
xmbnap fap IBIAS foot VSSA sg13_lv_nmos w=4u l=0.5u ng=1 $ 8 uA
xmbnbp fbp IBIAS foot VSSA sg13_lv_nmos w=4u l=0.5u ng=1
xmbcap gbp vcb fap VSSA sg13_lv_nmos w=4u l=0.3u ng=1
xmbcbp dbp vcb fbp VSSA sg13_lv_nmos w=4u l=0.3u ng=1
xmbpap gbp dbp VDDA VDDA sg13_lv_pmos w=8u l=0.5u ng=2 $ 4 uA
xmbpbp dbp dbp VDDA VDDA sg13_lv_pmos w=8u l=0.5u ng=2

* booster for the OUTN cascode
xmbtm bsm vbp VDDA VDDA sg13_lv_pmos w=16u l=0.5u ng=4
xmbam fam xm bsm VDDA sg13_lv_pmos w=4u l=0.3u ng=1
xmbbm fbm vrefx bsm VDDA sg13_lv_pmos w=4u l=0.3u ng=1
xmbnam fam IBIAS foot VSSA sg13_lv_nmos w=4u l=0.5u ng=1
xmbnbm fbm IBIAS foot VSSA sg13_lv_nmos w=4u l=0.5u ng=1
xmbcam gbm vcb fam VSSA sg13_lv_nmos w=4u l=0.3u ng=1
xmbcbm dbm vcb fbm VSSA sg13_lv_nmos w=4u l=0.3u ng=1
xmbpam gbm dbm VDDA VDDA sg13_lv_pmos w=8u l=0.5u ng=2
xmbpbm dbm dbm VDDA VDDA sg13_lv_pmos w=8u l=0.5u ng=2

* output branches off in reset
* Reset ties the outputs to VCMO, so any common-mode current left in the branches would
* load the shared divider. Both cascodes are turned off instead.
xsrc3 vcasp RSTB VDDA VDDA sg13_lv_pmos w=1u l=0.13u ng=1
xsrc4 gbp RST VSSA VSSA sg13_lv_nmos w=1u l=0.13u ng=1
xsrc5 gbm RST VSSA VSSA sg13_lv_nmos w=1u l=0.13u ng=1

* power-down clamps
* The footer opens in power-down and stacks every mirror NMOS over it, so the PMOS diodes see
* no leakage to copy into the tail and tops.
xmf foot PDB VSSA VSSA sg13_lv_nmos w=10u l=0.13u ng=2 $ 4 mV at 57 uA
xpd1 IBIAS PD VSSA VSSA sg13_lv_nmos w=0.5u l=0.13u ng=1
xpd2 vbp PDB VDDA VDDA sg13_lv_pmos w=1u l=0.13u ng=1 $ tail and tops off, 100 nA less at ff_hot
xpd8 OUTP PD VSSA VSSA sg13_lv_nmos w=0.5u l=0.13u ng=1
xpd9 OUTN PD VSSA VSSA sg13_lv_nmos w=0.5u l=0.13u ng=1
.ends ota1
