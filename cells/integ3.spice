* Third integrator network
.subckt integ3 VDDA VSSA VINP VINN VCMO VCMI SUMP SUMN OUTP OUTN
+ U1 U1B U1D U1DB U2 U2B U2D U2DB R23 R23B

* input to bottom plates in phi1
xinpn BOTP U1D VINP VSSA sg13_lv_nmos w=16u l=0.13u ng=4  $ V2 near VCMO leaves both devices weak at ss_cold
xinpp BOTP U1DB VINP VDDA sg13_lv_pmos w=32u l=0.13u ng=8
xinnn BOTN U1D VINN VSSA sg13_lv_nmos w=16u l=0.13u ng=4
xinnp BOTN U1DB VINN VDDA sg13_lv_pmos w=32u l=0.13u ng=8

* bottom plates to VCMO in phi2
xcmpn BOTP U2D VCMO VSSA sg13_lv_nmos w=16u l=0.13u ng=4  $ same levels as the input gate
xcmpp BOTP U2DB VCMO VDDA sg13_lv_pmos w=32u l=0.13u ng=8
xcmnn BOTN U2D VCMO VSSA sg13_lv_nmos w=16u l=0.13u ng=4
xcmnp BOTN U2DB VCMO VDDA sg13_lv_pmos w=32u l=0.13u ng=8

* sampling capacitors
xcsp TOPP BOTP cap_cmim w=12.91u l=12.91u  $ Cs2 0.25 pF, c2 = Cs2/Ci2
xcsn TOPN BOTN cap_cmim w=12.91u l=12.91u
xcbp BOTP VSSA cparasitic c=15f  $ bottom plate and wire estimate
xcbn BOTN VSSA cparasitic c=15f

* top plates to VCMI in phi1, summing node in phi2
xt1p TOPP U1 VCMI VSSA sg13_lv_nmos w=6u l=0.13u ng=2  $ near VCMI, small next to the gates in series
xt1n TOPN U1 VCMI VSSA sg13_lv_nmos w=6u l=0.13u ng=2
xt2p TOPP U2 SUMP VSSA sg13_lv_nmos w=6u l=0.13u ng=2
xt2n TOPN U2 SUMN VSSA sg13_lv_nmos w=6u l=0.13u ng=2
xctp TOPP VSSA cparasitic c=8f  $ wire estimate
xctn TOPN VSSA cparasitic c=8f

* integrating capacitors
xcip SUMP OUTP cap_cmim w=21.91u l=21.91u  $ Ci3 720 fF, c2 = 0.347
xcin SUMN OUTN cap_cmim w=21.91u l=21.91u
xcop OUTP VSSA cparasitic c=40f  $ Ci2 bottom plate and wire estimate
xcon OUTN VSSA cparasitic c=40f
xcsmp SUMP VSSA cparasitic c=10f  $ wire estimate
xcsmn SUMN VSSA cparasitic c=10f

* reset, held through every phase but P
xropn OUTP R23 VCMO VSSA sg13_lv_nmos w=2u l=0.13u
xropp OUTP R23B VCMO VDDA sg13_lv_pmos w=4u l=0.13u
xronn OUTN R23 VCMO VSSA sg13_lv_nmos w=2u l=0.13u
xronp OUTN R23B VCMO VDDA sg13_lv_pmos w=4u l=0.13u
xrsn OUTP R23 OUTN VSSA sg13_lv_nmos w=2u l=0.13u
xrsp OUTP R23B OUTN VDDA sg13_lv_pmos w=4u l=0.13u
xrip SUMP R23 VCMI VSSA sg13_lv_nmos w=2u l=0.13u
xrin SUMN R23 VCMI VSSA sg13_lv_nmos w=2u l=0.13u
.ends integ3
