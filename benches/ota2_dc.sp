OTA2 DC gain and output limits from a clocked ramp
.param period = 67.57n
.param trst = 1u
.param tquarter = 2.5u
.param vpeak = 0.52

* supply and bias
vdda vdda 0 {vdd}
vpd pdin 0 0
rpd pdin pd 1k
vpdb pdbin 0 {vdd}
rpdb pdbin pdb 1k
xbias vdda 0 pd pdb vcmo vcmi vcmc ib1 ib2 ib3 bias
xload1 ib1 ib1 0 0 sg13_lv_nmos w=2u l=0.5u ng=1
xload3 ib3 ib3 0 0 sg13_lv_nmos w=2u l=0.5u ng=1

* clock phases
vph1 ph1s 0 pulse(0 {vdd} 2n 0.5n 0.5n 29.8n {period})
vph1b ph1bs 0 pulse({vdd} 0 2n 0.5n 0.5n 29.8n {period})
vph2 ph2s 0 pulse(0 {vdd} 35.8n 0.5n 0.5n 29.8n {period})
vph2b ph2bs 0 pulse({vdd} 0 35.8n 0.5n 0.5n 29.8n {period})
rph1 ph1s ph1 200
rph1b ph1bs ph1b 200
rph2 ph2s ph2 200
rph2b ph2bs ph2b 200

* reset pulse
vrst rsts 0 pwl(0 {vdd} {trst} {vdd} {trst+1n} 0)
vrstb rstbs 0 pwl(0 0 {trst} 0 {trst+1n} {vdd})
rrst rsts rst 200
rrstb rstbs rstb 200

* device under test
xdut vdda 0 inp inn outp outn ib2 vcmo ctl vnom rst rstb pd pdb ota2
xcmfb vdda 0 outp outn vcmo vnom ctl ph1 ph1b ph2 ph2b rst rstb pd pdb cmfb cside=8.2u

* feedback network, unity gain on the real Ci2
xcip inn outp cap_cmim w=21.13u l=21.13u
xcin inp outn cap_cmim w=21.13u l=21.13u
xcsp inn drvp cap_cmim w=21.13u l=21.13u
xcsn inp drvn cap_cmim w=21.13u l=21.13u
xwp outp 0 cparasitic c=40f $ wire estimate
xwn outn 0 cparasitic c=40f $ wire estimate

* reset switches
xrsp inn rst vcmi 0 sg13_lv_nmos w=1u l=0.13u ng=1
xrsn inp rst vcmi 0 sg13_lv_nmos w=1u l=0.13u ng=1
xropn outp rst vcmo 0 sg13_lv_nmos w=1u l=0.13u ng=1
xropp outp rstb vcmo vdda sg13_lv_pmos w=2u l=0.13u ng=1
xronn outn rst vcmo 0 sg13_lv_nmos w=1u l=0.13u ng=1
xronp outn rstb vcmo vdda sg13_lv_pmos w=2u l=0.13u ng=1

* differential ramp
vdrp drvps 0 pwl(0 {vdd/2} {trst+0.5u} {vdd/2} {trst+0.5u+tquarter} {vdd/2+vpeak/2} {trst+0.5u+3*tquarter} {vdd/2-vpeak/2})
vdrn drvns 0 pwl(0 {vdd/2} {trst+0.5u} {vdd/2} {trst+0.5u+tquarter} {vdd/2-vpeak/2} {trst+0.5u+3*tquarter} {vdd/2+vpeak/2})
rdrp drvps drvp 1k
rdrn drvns drvn 1k

.option method=gear reltol=1e-4
.control
save outp outn inp inn vdda vcmo
+ @n.xdut.xmsp.nsg13_lv_nmos[vdss] @n.xdut.xmcp.nsg13_lv_nmos[vdss]
+ @n.xdut.xmsm.nsg13_lv_nmos[vdss] @n.xdut.xmcm.nsg13_lv_nmos[vdss]
+ @n.xdut.xmtp.nsg13_lv_pmos[vdss] @n.xdut.xmpcp.nsg13_lv_pmos[vdss]
+ @n.xdut.xmtm.nsg13_lv_pmos[vdss] @n.xdut.xmpcm.nsg13_lv_pmos[vdss]
tran 0.5n 9u 0 1n
wrdata ota2_dc.txt v(outp) v(outn) v(inp) v(inn) v(vdda) v(vcmo)
+ @n.xdut.xmsp.nsg13_lv_nmos[vdss] @n.xdut.xmcp.nsg13_lv_nmos[vdss]
+ @n.xdut.xmsm.nsg13_lv_nmos[vdss] @n.xdut.xmcm.nsg13_lv_nmos[vdss]
+ @n.xdut.xmtp.nsg13_lv_pmos[vdss] @n.xdut.xmpcp.nsg13_lv_pmos[vdss]
+ @n.xdut.xmtm.nsg13_lv_pmos[vdss] @n.xdut.xmpcm.nsg13_lv_pmos[vdss]
.endc
.end
