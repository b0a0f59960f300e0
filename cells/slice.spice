* Converter slice
.subckt slice VDDA VSSA VDDD VSSD INP INN REFP REFN CLK PD CLKEN RST1 RST23 FWIN SWIN PWIN CHOP Y

* bias and clocks
xbias VDDA VSSA PDA PDAB VCMO VCMI VCMC IB1 IB2 IB3 bias
xclock VDDD VSSD CLK CLKEN P1 P1D P2 P2D clockgen
xdrive VDDD VSSD P1 P1D P2 P2D Y RST1 RST23 FWIN SWIN PWIN PD CHOP
+ T1 T1B SF SFB SS SSB SZ SZB T2 T2B DP DPB DN DNB R1 R1B
+ U1 U1B U1D U1DB U2 U2B U2D U2DB R23 R23B
+ C1 C1B C1D C1DB C2 C2B LAT PDA PDAB CH CHB drivers

* first integrator
xinteg1 VDDA VSSA INP INN REFP REFN VCMO VCMI IB1 S1P S1N S1P S1N CTL1 CTL1 V1P V1N
+ T1 T1B SF SFB SS SSB SZ SZB T2 T2B DP DPB DN DNB R1 R1B C1 C1B C2 C2B CH CHB PDA PDAB integ1
* Route estimates from the drawn core to the second integrator and the summer. The core's own
* wiring comes with its extraction.
xw1p V1P VSSA cparasitic c=150f
xw1n V1N VSSA cparasitic c=150f

* second integrator
xinteg2 VDDA VSSA V1P V1N VCMO VCMI S2P S2N V2P V2N
+ U1 U1B U1D U1DB U2 U2B U2D U2DB R23 R23B integ2
xota2 VDDA VSSA S2N S2P V2P V2N IB2 VCMO CTL2 VNOM2 R23 R23B PDA PDAB ota2
xcmfb2 VDDA VSSA V2P V2N VCMO VNOM2 CTL2 C1 C1B C2 C2B R23 R23B PDA PDAB cmfb cside=8.2u

* third integrator
xinteg3 VDDA VSSA V2P V2N VCMO VCMI S3P S3N V3P V3N
+ U1 U1B U1D U1DB U2 U2B U2D U2DB R23 R23B integ3
xota3 VDDA VSSA S3N S3P V3P V3N IB3 VCMO CTL3 VNOM3 R23 R23B PDA PDAB ota2
xcmfb3 VDDA VSSA V3P V3N VCMO VNOM3 CTL3 C1 C1B C2 C2B R23 R23B PDA PDAB cmfb cside=8.2u

* summer and quantizer
xsummer VDDA VSSA V1P V1N V2P V2N V3P V3N VCMO VCMC QP QN C1D C1DB C2 C2B summer
xcomp VDDA VSSA QP QN LAT Y YB comparator
.ends slice
