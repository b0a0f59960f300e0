* Folded-cascode OTA for the first integrator
.subckt ota1 VDDA VSSA INP INN OUTP OUTN IBIAS VCMO CTL VNOM RST RSTB CH CHB PD PDB

* bias distribution
xmn0 IBIAS IBIAS foot VSSA sg13_lv_nmos w=5u l=0.5u ng=1 $ takes 10 uA, 2 uA/um
xmn1 vbp IBIAS foot VSSA sg13_lv_nmos w=5u l=0.5u ng=1 $ 10 uA into the PMOS diode
xmp0 vbp vbp VDDA VDDA sg13_lv_pmos w=20u l=0.5u ng=4 $ 0.5 uA/um for low Vdsat

* PMOS cascode bias
xmn2 vcasp IBIAS foot VSSA sg13_lv_nmos w=2.5u l=0.5u ng=1 $ 5 uA
xmpcd vcasp vcasp spc VDDA sg13_lv_pmos w=13u l=0.5u ng=2 $ same density as the cascodes
xrp VDDA spc VSSA rppd w=0.5u l=135u $ 70 kohm, keeps the tops 30 mV out of triode at ss_cold

* fold-node reference for the boosters
xmp1 vrefx vbp VDDA VDDA sg13_lv_pmos w=10u l=0.5u ng=2 $ 5 uA
xrx vrefx VSSA VSSA rppd w=0.5u l=69u $ 0.18 V, tracks the sink Vdsat

* nominal control level
xmrt VNOM vbp VDDA VDDA sg13_lv_pmos w=52u l=0.5u ng=10 $ half tail plus top scaled 1/8, less 10 % for its larger Vds
xrnom VNOM rnom VSSA rppd w=0.5u l=7.3u $ drops 0.1 V so the replica sees the fold-node Vds
xmrn rnom VNOM VSSA VSSA sg13_lv_nmos w=14.5u l=0.5u ng=3 $ sink scaled 1/8

* booster cascode bias
xmp2 vcb vbp VDDA VDDA sg13_lv_pmos w=8u l=0.5u ng=2 $ 4 uA
xmncb vcb vcb VSSA VSSA sg13_lv_nmos w=1u l=2u ng=1 $ weak diode sets the booster fold nodes

* input pair and tail
xmt tail vbp VDDA VDDA sg13_lv_pmos w=480u l=0.5u ng=48 $ 240 uA, slews 0.74 pC in about 7 ns
xmip xm gp tail VDDA sg13_lv_pmos w=160u l=0.3u ng=16 $ wide for gm and tail headroom, short L for a small summing-node load
xmin xp gn tail VDDA sg13_lv_pmos w=160u l=0.3u ng=16 $ matches xmip

* folded cascode
xmsp xp CTL VSSA VSSA sg13_lv_nmos w=116u l=0.5u ng=24 $ 230 uA, 110 uA left for the branch
xmsm xm CTL VSSA VSSA sg13_lv_nmos w=116u l=0.5u ng=24 $ matches xmsp
xmcp OUTP gbp cp VSSA sg13_lv_nmos w=70u l=0.3u ng=14 $ short L keeps Vdsat low
xmcm OUTN gbm cm VSSA sg13_lv_nmos w=70u l=0.3u ng=14 $ matches xmcp
xmpcp OUTP vcasp qp VDDA sg13_lv_pmos w=290u l=0.5u ng=50 $ 0.38 uA/um, L for the output resistance
xmpcm OUTN vcasp qm VDDA sg13_lv_pmos w=290u l=0.5u ng=50 $ matches xmpcp
xmtp tp vbp VDDA VDDA sg13_lv_pmos w=440u l=1u ng=44 $ 110 uA, long L for the output resistance
xmtm tm vbp VDDA VDDA sg13_lv_pmos w=440u l=1u ng=44 $ matches xmtp

* input chopper, straight while CHB is high
* The gates sit near VCMI, so NMOS alone passes them.
xchi1 INP CHB gp VSSA sg13_lv_nmos w=10u l=0.13u ng=2 $ wide for its thermal noise, 0.2 ns with the pair's gates
xchi2 INN CHB gn VSSA sg13_lv_nmos w=10u l=0.13u ng=2
xchi3 INP CH gn VSSA sg13_lv_nmos w=10u l=0.13u ng=2
xchi4 INN CH gp VSSA sg13_lv_nmos w=10u l=0.13u ng=2

* fold chopper, pair and sinks against the NMOS cascodes
xchf1 xp CHB cp VSSA sg13_lv_nmos w=20u l=0.13u ng=4 $ about 3 mV at 110 uA and ss_cold
xchf2 xm CHB cm VSSA sg13_lv_nmos w=20u l=0.13u ng=4
xchf3 xp CH cm VSSA sg13_lv_nmos w=20u l=0.13u ng=4
xchf4 xm CH cp VSSA sg13_lv_nmos w=20u l=0.13u ng=4

* top chopper, PMOS sources against the PMOS cascodes
xcht1 tp CH qp VDDA sg13_lv_pmos w=40u l=0.13u ng=8 $ about 4 mV at 110 uA and ss_cold
xcht2 tm CH qm VDDA sg13_lv_pmos w=40u l=0.13u ng=8
xcht3 tp CHB qm VDDA sg13_lv_pmos w=40u l=0.13u ng=8
xcht4 tm CHB qp VDDA sg13_lv_pmos w=40u l=0.13u ng=8

* booster that holds fold node xp
* Each booster senses a fold node on the pair side of the fold chopper and drives, through the
* booster chopper, the cascode that the fold node feeds. Its offset and flicker noise then move
* one fold node in both chopper states, so the chopper reaches them like the sinks'.
xmbtp bsp vbp VDDA VDDA sg13_lv_pmos w=32u l=0.5u ng=8 $ 16 uA, twice the first cut for the larger cascode gates
xmbap fap xp bsp VDDA sg13_lv_pmos w=8u l=0.3u ng=2 $ gm for about 200 MHz on the cascode gate
xmbbp fbp vrefx bsp VDDA sg13_lv_pmos w=8u l=0.3u ng=2
xmbnap fap IBIAS foot VSSA sg13_lv_nmos w=8u l=0.5u ng=2 $ 16 uA
xmbnbp fbp IBIAS foot VSSA sg13_lv_nmos w=8u l=0.5u ng=2
xmbcap bop vcb fap VSSA sg13_lv_nmos w=8u l=0.3u ng=2
xmbcbp dbp vcb fbp VSSA sg13_lv_nmos w=8u l=0.3u ng=2
xmbpap bop dbp VDDA VDDA sg13_lv_pmos w=16u l=0.5u ng=4 $ 8 uA
xmbpbp dbp dbp VDDA VDDA sg13_lv_pmos w=16u l=0.5u ng=4

* booster that holds fold node xm
xmbtm bsm vbp VDDA VDDA sg13_lv_pmos w=32u l=0.5u ng=8
xmbam fam xm bsm VDDA sg13_lv_pmos w=8u l=0.3u ng=2
xmbbm fbm vrefx bsm VDDA sg13_lv_pmos w=8u l=0.3u ng=2
xmbnam fam IBIAS foot VSSA sg13_lv_nmos w=8u l=0.5u ng=2
xmbnbm fbm IBIAS foot VSSA sg13_lv_nmos w=8u l=0.5u ng=2
xmbcam bom vcb fam VSSA sg13_lv_nmos w=8u l=0.3u ng=2
xmbcbm dbm vcb fbm VSSA sg13_lv_nmos w=8u l=0.3u ng=2
xmbpam bom dbm VDDA VDDA sg13_lv_pmos w=16u l=0.5u ng=4
xmbpbm dbm dbm VDDA VDDA sg13_lv_pmos w=16u l=0.5u ng=4

* booster chopper, booster outputs against the cascode gates, straight while CHB is high
* The gates sit mid-rail and carry no DC current. Each switch is a transmission gate, because at
* ss_cold a gate sits near 0.59 V under a 1.08 V supply, where the NMOS alone gives 130 kohm.
xchbn1 bop CHB gbp VSSA sg13_lv_nmos w=4u l=0.13u ng=1 $ 1.3 mS beside the PMOS's 6.0 mS at ff_hot, where the gates sit at 0.67 V
xchbp1 bop CH gbp VDDA sg13_lv_pmos w=40u l=0.13u ng=8 $ 2.3 kohm with the NMOS at ss_cold, where the gates sit at 0.59 V
xchbn2 bom CHB gbm VSSA sg13_lv_nmos w=4u l=0.13u ng=1
xchbp2 bom CH gbm VDDA sg13_lv_pmos w=40u l=0.13u ng=8
xchbn3 bop CH gbm VSSA sg13_lv_nmos w=4u l=0.13u ng=1
xchbp3 bop CHB gbm VDDA sg13_lv_pmos w=40u l=0.13u ng=8
xchbn4 bom CH gbp VSSA sg13_lv_nmos w=4u l=0.13u ng=1
xchbp4 bom CHB gbp VDDA sg13_lv_pmos w=40u l=0.13u ng=8

* output branches off in reset
* Reset ties the outputs to VCMO, so any common-mode current left in the branches would
* load the shared divider. Both cascodes are turned off instead. The PMOS cascodes are cut at
* their sources, because their gate node vcasp, pulled to VDDA, took about 0.4 us at ss_cold to
* come back on its 5 uA and starved the first F transfers.
xsrq1 qp RST VSSA VSSA sg13_lv_nmos w=4u l=0.13u ng=1 $ holds qp near 20 mV against a top's 110 uA
xsrq2 qm RST VSSA VSSA sg13_lv_nmos w=4u l=0.13u ng=1
xsrc4 gbp RST VSSA VSSA sg13_lv_nmos w=1u l=0.13u ng=1
xsrc5 gbm RST VSSA VSSA sg13_lv_nmos w=1u l=0.13u ng=1

* power-down clamps
* The footer opens in power-down and stacks every mirror NMOS over it, so the PMOS diodes see
* no leakage to copy into the tail and tops.
xmf foot PDB VSSA VSSA sg13_lv_nmos w=16u l=0.13u ng=4 $ 4 mV at 89 uA
xpd1 IBIAS PD VSSA VSSA sg13_lv_nmos w=0.5u l=0.13u ng=1
xpd2 vbp PDB VDDA VDDA sg13_lv_pmos w=1u l=0.13u ng=1 $ tail and tops off, 100 nA less at ff_hot
xpd8 OUTP PD VSSA VSSA sg13_lv_nmos w=0.5u l=0.13u ng=1
xpd9 OUTN PD VSSA VSSA sg13_lv_nmos w=0.5u l=0.13u ng=1
.ends ota1
