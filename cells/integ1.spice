* First integrator core
.subckt integ1 VDDA VSSA INP INN REFP REFN VCMO VCMI IBIAS SUMP SUMN GATEP GATEN CTLC CTLO
+ OUTP OUTN T1 T1B SF SFB SS SSB SZ SZB T2 T2B DP DPB DN DNB R1 R1B C1 C1B C2 C2B
+ CH CHB PDA PDAB

* amplifier and common-mode feedback
* The summing nodes (SUMP, SUMN against GATEP, GATEN) and the control node (CTLC against CTLO)
* leave the core on two pins each, joined by the level above, so that the loop bench can break
* both loops of the drawn core.
xota1 VDDA VSSA GATEN GATEP OUTP OUTN IBIAS VCMO CTLO VNOM R1 R1B CH CHB PDA PDAB ota1
xcmfb VDDA VSSA OUTP OUTN VCMO VNOM CTLC C1 C1B C2 C2B R1 R1B PDA PDAB cmfb

* output load
* It cuts OTA1's noise bandwidth, which sets the sampled white noise, and still leaves 15 time
* constants of settling in phi2 at ss_hot.
xclp OUTP VSSA cap_cmim w=18.26u l=18.26u $ 0.5 pF
xcln OUTN VSSA cap_cmim w=18.26u l=18.26u

* straight premodulator, F window
xsfpn BOTP SF INP VSSA sg13_lv_nmos w=160u l=0.13u ng=32  $ near the input path's optimum width, 1 kohm source included
xsfpp BOTP SFB INP VDDA sg13_lv_pmos w=240u l=0.13u ng=48  $ 1.5 times the NMOS, the best ratio at ss_cold
xsfnn BOTN SF INN VSSA sg13_lv_nmos w=160u l=0.13u ng=32
xsfnp BOTN SFB INN VDDA sg13_lv_pmos w=240u l=0.13u ng=48

* crossed premodulator, S window
xsspn BOTP SS INN VSSA sg13_lv_nmos w=160u l=0.13u ng=32  $ same as straight, so F and S see one switch
xsspp BOTP SSB INN VDDA sg13_lv_pmos w=240u l=0.13u ng=48
xssnn BOTN SS INP VSSA sg13_lv_nmos w=160u l=0.13u ng=32
xssnp BOTN SSB INP VDDA sg13_lv_pmos w=240u l=0.13u ng=48

* zero sample, P window
* The plates are shorted to each other, not tied to VCMO. They come from REFP and REFN and meet
* at the reference's common mode, so no P transfer moves the summing nodes' common mode.
xszn BOTP SZ BOTN VSSA sg13_lv_nmos w=40u l=0.13u ng=8  $ plates settle from REFP and REFN within phi1 at ss_cold
xszp BOTP SZB BOTN VDDA sg13_lv_pmos w=80u l=0.13u ng=16

* reference DAC, Y high
xdpp BOTP DPB REFP VDDA sg13_lv_pmos w=20u l=0.13u ng=4  $ REFP at 0.9 V needs only a PMOS
xdpn BOTN DP REFN VSSA sg13_lv_nmos w=10u l=0.13u ng=2   $ REFN at 0.3 V needs only an NMOS

* reference DAC, Y low
xdnp BOTP DN REFN VSSA sg13_lv_nmos w=10u l=0.13u ng=2
xdnn BOTN DNB REFP VDDA sg13_lv_pmos w=20u l=0.13u ng=4

* sampling capacitors
xcsp TOPP BOTP cap_cmim w=31.62u l=31.62u  $ Cs 1.5 pF, kT/C and Cs/Ci = 1/3
xcsn TOPN BOTN cap_cmim w=31.62u l=31.62u

* top plate to VCMI in phi1
xt1p TOPP T1 VCMI VSSA sg13_lv_nmos w=40u l=0.13u ng=8  $ opens first for bottom-plate sampling, in series with the input gate
xt1n TOPN T1 VCMI VSSA sg13_lv_nmos w=40u l=0.13u ng=8

* top plate to summing node in phi2
xt2p TOPP T2 SUMP VSSA sg13_lv_nmos w=10u l=0.13u ng=2  $ node near 0.3 V, NMOS alone is strong
xt2n TOPN T2 SUMN VSSA sg13_lv_nmos w=10u l=0.13u ng=2

* integrating capacitors
xcip SUMP OUTP cap_cmim w=54.77u l=54.77u  $ Ci 4.5 pF, b = 1/3
xcin SUMN OUTN cap_cmim w=54.77u l=54.77u

* reset, outputs to VCMO and summing nodes to VCMI
xropn OUTP R1 VCMO VSSA sg13_lv_nmos w=40u l=0.13u ng=8  $ mid-rail at ss_cold, 10 time constants on Ci in two clocks
xropp OUTP R1B VCMO VDDA sg13_lv_pmos w=80u l=0.13u ng=16
xronn OUTN R1 VCMO VSSA sg13_lv_nmos w=40u l=0.13u ng=8
xronp OUTN R1B VCMO VDDA sg13_lv_pmos w=80u l=0.13u ng=16
xrsn OUTP R1 OUTN VSSA sg13_lv_nmos w=20u l=0.13u ng=4  $ shorts the outputs, no differential charge left
xrsp OUTP R1B OUTN VDDA sg13_lv_pmos w=40u l=0.13u ng=8
xrip SUMP R1 VCMI VSSA sg13_lv_nmos w=20u l=0.13u ng=4  $ VCMI is low enough for an NMOS alone
xrin SUMN R1 VCMI VSSA sg13_lv_nmos w=20u l=0.13u ng=4
.ends integ1
