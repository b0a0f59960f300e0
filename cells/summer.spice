* Passive feedforward summer
.subckt summer VDDA VSSA V1P V1N V2P V2N V3P V3N VCMO VCMC OUTP OUTN C1D C1DB C2 C2B

* integrator outputs onto bottom plates in phi1
xa1pn B1P C1D V1P VSSA sg13_lv_nmos w=12u l=0.13u ng=4  $ integrator outputs near VCMO, weakest at ss_cold
xa1pp B1P C1DB V1P VDDA sg13_lv_pmos w=24u l=0.13u ng=8
xa1nn B1N C1D V1N VSSA sg13_lv_nmos w=12u l=0.13u ng=4
xa1np B1N C1DB V1N VDDA sg13_lv_pmos w=24u l=0.13u ng=8
xa2pn B2P C1D V2P VSSA sg13_lv_nmos w=12u l=0.13u ng=4
xa2pp B2P C1DB V2P VDDA sg13_lv_pmos w=24u l=0.13u ng=8
xa2nn B2N C1D V2N VSSA sg13_lv_nmos w=12u l=0.13u ng=4
xa2np B2N C1DB V2N VDDA sg13_lv_pmos w=24u l=0.13u ng=8
xa3pn B3P C1D V3P VSSA sg13_lv_nmos w=12u l=0.13u ng=4
xa3pp B3P C1DB V3P VDDA sg13_lv_pmos w=24u l=0.13u ng=8
xa3nn B3N C1D V3N VSSA sg13_lv_nmos w=12u l=0.13u ng=4
xa3np B3N C1DB V3N VDDA sg13_lv_pmos w=24u l=0.13u ng=8

* bottom plates to VCMO in phi2
xr1pn B1P C2 VCMO VSSA sg13_lv_nmos w=12u l=0.13u ng=4  $ settles with the output reset within phi2
xr1pp B1P C2B VCMO VDDA sg13_lv_pmos w=24u l=0.13u ng=8
xr1nn B1N C2 VCMO VSSA sg13_lv_nmos w=12u l=0.13u ng=4
xr1np B1N C2B VCMO VDDA sg13_lv_pmos w=24u l=0.13u ng=8
xr2pn B2P C2 VCMO VSSA sg13_lv_nmos w=12u l=0.13u ng=4
xr2pp B2P C2B VCMO VDDA sg13_lv_pmos w=24u l=0.13u ng=8
xr2nn B2N C2 VCMO VSSA sg13_lv_nmos w=12u l=0.13u ng=4
xr2np B2N C2B VCMO VDDA sg13_lv_pmos w=24u l=0.13u ng=8
xr3pn B3P C2 VCMO VSSA sg13_lv_nmos w=12u l=0.13u ng=4
xr3pp B3P C2B VCMO VDDA sg13_lv_pmos w=24u l=0.13u ng=8
xr3nn B3N C2 VCMO VSSA sg13_lv_nmos w=12u l=0.13u ng=4
xr3np B3N C2B VCMO VDDA sg13_lv_pmos w=24u l=0.13u ng=8

* summing capacitors
xc1p OUTP B1P cap_cmim w=9.66u l=9.66u  $ C1 140 fF, a1 = 0.467 with 25 fF parasitic
xc1n OUTN B1N cap_cmim w=9.66u l=9.66u
xc2p OUTP B2P cap_cmim w=6.58u l=6.58u  $ C2 65 fF, a2 = 0.217
xc2n OUTN B2N cap_cmim w=6.58u l=6.58u
xc3p OUTP B3P cap_cmim w=6.83u l=6.83u  $ C3 70 fF, a3 = 0.233
xc3n OUTN B3N cap_cmim w=6.83u l=6.83u
xcop OUTP VSSA cparasitic c=10f  $ wire estimate
xcon OUTN VSSA cparasitic c=10f

* output reset to VCMC in phi2
xtop OUTP C2B VCMC VDDA sg13_lv_pmos w=4u l=0.13u ng=2  $ VCMC at 3/4 VDDA, so a small PMOS is enough and adds little output parasitic
xton OUTN C2B VCMC VDDA sg13_lv_pmos w=4u l=0.13u ng=2
.ends summer
