* Folded-cascode OTA for the second and third integrators
.subckt ota2 VDDA VSSA INP INN OUTP OUTN IBIAS VCMO CTL VNOM RST RSTB PD PDB

* bias distribution
xmn0 IBIAS IBIAS foot VSSA sg13_lv_nmos w=2u l=0.5u ng=1 $ takes 4 uA at 2 uA/um
xmn1 vbp IBIAS foot VSSA sg13_lv_nmos w=2u l=0.5u ng=1 $ 4 uA into the PMOS diode
xmp0 vbp vbp VDDA VDDA sg13_lv_pmos w=8u l=0.5u ng=2 $ 0.5 uA/um for low Vdsat

* NMOS cascode gate
xmpn vcn vbp VDDA VDDA sg13_lv_pmos w=4u l=0.5u ng=1 $ 2 uA
xrn vcn gn VSSA rppd w=0.5u l=240u $ 125 kohm, 0.25 V across the sinks
xmnd gn gn VSSA VSSA sg13_lv_nmos w=4u l=0.3u ng=1 $ cascode current density

* PMOS cascode gate
xmnp vcp IBIAS foot VSSA sg13_lv_nmos w=1u l=0.5u ng=1 $ 2 uA
xmpd gp gp VDDA VDDA sg13_lv_pmos w=4u l=0.3u ng=1 $ cascode current density
xrp gp vcp VSSA rppd w=0.5u l=192u $ 100 kohm, 0.2 V across the tops

* nominal control level
xmpr vnomx vbp VDDA VDDA sg13_lv_pmos w=5u l=0.5u ng=1 $ sink current scaled 1/8
xrnom VNOM vnomx VSSA rppd w=0.5u l=192u $ drops 0.2 V so the replica sees the fold-node Vds
xmnr vnomx VNOM VSSA VSSA sg13_lv_nmos w=2u l=0.5u ng=1 $ sink scaled 1/8

* input pair and tail
xmt tail vbp VDDA VDDA sg13_lv_pmos w=64u l=0.5u ng=8 $ 32 uA
xmip xm INP tail VDDA sg13_lv_pmos w=20u l=0.3u ng=4 $ gm for 50 MHz on about 0.65 pF at ss_hot
xmin xp INN tail VDDA sg13_lv_pmos w=20u l=0.3u ng=4 $ matches xmip

* folded cascode
xmsp xp CTL VSSA VSSA sg13_lv_nmos w=16u l=0.5u ng=4 $ 20 uA, 4 uA left for the branch, low Vdsat at ss_hot
xmsm xm CTL VSSA VSSA sg13_lv_nmos w=16u l=0.5u ng=4 $ matches xmsp
xmcp OUTP vcn xp VSSA sg13_lv_nmos w=8u l=0.3u ng=2 $ short L keeps the fold pole high
xmcm OUTN vcn xm VSSA sg13_lv_nmos w=8u l=0.3u ng=2 $ matches xmcp
xmpcp OUTP vcp tp VDDA sg13_lv_pmos w=8u l=0.3u ng=2 $ 0.5 uA/um
xmpcm OUTN vcp tm VDDA sg13_lv_pmos w=8u l=0.3u ng=2 $ matches xmpcp
xmtp tp vbp VDDA VDDA sg13_lv_pmos w=8u l=0.5u ng=2 $ 4 uA
xmtm tm vbp VDDA VDDA sg13_lv_pmos w=8u l=0.5u ng=2 $ matches xmtp

* output branches off in reset
* Reset ties the outputs to the shared VCMO divider, so both cascodes are turned off and no
* branch current can reach it.
xsrn vcn RST VSSA VSSA sg13_lv_nmos w=0.5u l=0.13u ng=1
xsrp vcp RSTB VDDA VDDA sg13_lv_pmos w=1u l=0.13u ng=1

* power-down clamps
* The footer opens in power-down and stacks every mirror NMOS over it, so the PMOS diodes see
* no leakage to copy into the tail and tops.
xmf foot PDB VSSA VSSA sg13_lv_nmos w=2u l=0.13u ng=1 $ 4 mV at 10 uA
xpdp OUTP PD VSSA VSSA sg13_lv_nmos w=0.5u l=0.13u ng=1
xpdm OUTN PD VSSA VSSA sg13_lv_nmos w=0.5u l=0.13u ng=1
.ends ota2
