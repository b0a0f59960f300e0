* Switched-capacitor common-mode feedback
.subckt cmfb VDDA VSSA OUTP OUTN VCMO VNOM CTL PH1 PH1B PH2 PH2B RST RSTB PD PDB
+ params: cside=11.5u

* sensing capacitors
xccp CTL OUTP cap_cmim w={cside} l={cside} $ 200 fF for ota1, above its sink gate load
xccm CTL OUTN cap_cmim w={cside} l={cside}

* refresh capacitors
* Both refresh capacitors share one control-side plate, because both plates see VNOM in phi1
* and CTL in phi2.
xcrp crc crpo cap_cmim w=3.65u l=3.65u $ 20 fF, a 3.4 Mohm switched load per side
xcrm crc crmo cap_cmim w=3.65u l=3.65u

* phase 1 to the references
xs1c crc PH1 VNOM VSSA sg13_lv_nmos w=1u l=0.13u ng=1  $ VNOM near 0.3 V, NMOS alone
xs1pn crpo PH1 VCMO VSSA sg13_lv_nmos w=4u l=0.13u ng=2  $ mid-rail at ss_cold, the refresh capacitor still settles in each phase
xs1pp crpo PH1B VCMO VDDA sg13_lv_pmos w=8u l=0.13u ng=2
xs1mn crmo PH1 VCMO VSSA sg13_lv_nmos w=4u l=0.13u ng=2
xs1mp crmo PH1B VCMO VDDA sg13_lv_pmos w=8u l=0.13u ng=2

* phase 2 to the outputs
xs2c crc PH2 CTL VSSA sg13_lv_nmos w=1u l=0.13u ng=1
xs2pn crpo PH2 OUTP VSSA sg13_lv_nmos w=4u l=0.13u ng=2
xs2pp crpo PH2B OUTP VDDA sg13_lv_pmos w=8u l=0.13u ng=2
xs2mn crmo PH2 OUTN VSSA sg13_lv_nmos w=4u l=0.13u ng=2
xs2mp crmo PH2B OUTN VDDA sg13_lv_pmos w=8u l=0.13u ng=2

* reset preset and power-down clamp
xsr CTL RST VNOM VSSA sg13_lv_nmos w=3u l=0.13u ng=1  $ presets the control node within the two reset clocks
xpd CTL PD VSSA VSSA sg13_lv_nmos w=0.5u l=0.13u ng=1
.ends cmfb
