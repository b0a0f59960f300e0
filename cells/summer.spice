* Passive feedforward summer
.subckt summer VDDA VSSA V1P V1N V2P V2N V3P V3N VCMO VCMC OUTP OUTN C1D C1DB C2 C2B

* integrator outputs onto bottom plates in phi1
xa1pn B1P C1D V1P VSSA sg13_lv_nmos w=1u l=0.13u  $ tens of fF, tau of tens of ps
xa1pp B1P C1DB V1P VDDA sg13_lv_pmos w=2u l=0.13u
xa1nn B1N C1D V1N VSSA sg13_lv_nmos w=1u l=0.13u
xa1np B1N C1DB V1N VDDA sg13_lv_pmos w=2u l=0.13u
xa2pn B2P C1D V2P VSSA sg13_lv_nmos w=1u l=0.13u
xa2pp B2P C1DB V2P VDDA sg13_lv_pmos w=2u l=0.13u
xa2nn B2N C1D V2N VSSA sg13_lv_nmos w=1u l=0.13u
xa2np B2N C1DB V2N VDDA sg13_lv_pmos w=2u l=0.13u
xa3pn B3P C1D V3P VSSA sg13_lv_nmos w=1u l=0.13u
xa3pp B3P C1DB V3P VDDA sg13_lv_pmos w=2u l=0.13u
xa3nn B3N C1D V3N VSSA sg13_lv_nmos w=1u l=0.13u
xa3np B3N C1DB V3N VDDA sg13_lv_pmos w=2u l=0.13u

* bottom plates to VCMO in phi2
xr1pn B1P C2 VCMO VSSA sg13_lv_nmos w=1u l=0.13u
xr1pp B1P C2B VCMO VDDA sg13_lv_pmos w=2u l=0.13u
xr1nn B1N C2 VCMO VSSA sg13_lv_nmos w=1u l=0.13u
xr1np B1N C2B VCMO VDDA sg13_lv_pmos w=2u l=0.13u
xr2pn B2P C2 VCMO VSSA sg13_lv_nmos w=1u l=0.13u
xr2pp B2P C2B VCMO VDDA sg13_lv_pmos w=2u l=0.13u
xr2nn B2N C2 VCMO VSSA sg13_lv_nmos w=1u l=0.13u
xr2np B2N C2B VCMO VDDA sg13_lv_pmos w=2u l=0.13u
xr3pn B3P C2 VCMO VSSA sg13_lv_nmos w=1u l=0.13u
xr3pp B3P C2B VCMO VDDA sg13_lv_pmos w=2u l=0.13u
xr3nn B3N C2 VCMO VSSA sg13_lv_nmos w=1u l=0.13u
xr3np B3N C2B VCMO VDDA sg13_lv_pmos w=2u l=0.13u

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
xtop OUTP C2B VCMC VDDA sg13_lv_pmos w=2u l=0.13u  $ VCMC at 3/4 VDDA, PMOS alone is strong
xton OUTN C2B VCMC VDDA sg13_lv_pmos w=2u l=0.13u
.ends summer
