First integrator noise in its transfer phase

* phi2 of an active clock, with the CMFB still clocked for the settling transient
.param tclk = 67.5676n
.param tsettle = {40 * tclk}

* supplies and references
vdda VDDA 0 {vdd}
vssa VSSA 0 0
vrefp refp_in 0 0.9
rrefp refp_in REFP 20
vrefn refn_in 0 0.3
rrefn refn_in REFN 20
vinp inp_in 0 0.6
rinp inp_in INP 1k
vinn inn_in 0 0.6
rinn inn_in INN 1k

* controls held in phi2 with Y high; CMFB phases run in the transient only
vhi HI 0 {vdd}
vlo LO 0 0
vph1 PH1 0 dc 0 pulse(0 {vdd} 3n 0.5n 0.5n 29n {tclk})
vph1b PH1B 0 dc {vdd} pulse({vdd} 0 3n 0.5n 0.5n 29n {tclk})
vph2 PH2 0 dc {vdd} pulse(0 {vdd} 36.8n 0.5n 0.5n 29n {tclk})
vph2b PH2B 0 dc 0 pulse({vdd} 0 36.8n 0.5n 0.5n 29n {tclk})

xbias VDDA VSSA LO HI VCMO VCMI VCMC IB1 IB2 IB3 bias
xinteg1 VDDA VSSA INP INN REFP REFN VCMO VCMI S1P S1N V1P V1N
+ LO HI LO HI LO HI LO HI HI LO HI LO LO HI LO HI integ1
xota1 VDDA VSSA S1N S1P V1P V1N IB1 VCMO PH1 PH1B PH2 PH2B LO HI LO HI ota1

* next-stage load of V1
xload1p V1P VSSA cap_cmim w=12.91u l=12.91u
xload1n V1N VSSA cap_cmim w=12.91u l=12.91u

* operating-point holds, noiseless and far below 1 Hz
vctl_hold ctl_level 0 0.4
rctl_hold xota1.vctl ctl_level 1T noisy=0
vs1p_hold s1p_level 0 0.3
rs1p_hold S1P s1p_level 1T noisy=0
vs1n_hold s1n_level 0 0.3
rs1n_hold S1N s1n_level 1T noisy=0

.csparam tsettle = {tsettle}
.options method=gear reltol=1e-4

.control
save v(xota1.vctl) v(s1p) v(s1n) v(v1p) v(v1n)

* settle the switched-capacitor nodes
tran 0.2n $&tsettle
let ctl_tran = v(xota1.vctl)[length(v(xota1.vctl)) - 1]
let v1p_tran = v(v1p)[length(v(v1p)) - 1]
let v1n_tran = v(v1n)[length(v(v1n)) - 1]
let s1p_tran = v(s1p)[length(v(s1p)) - 1]
let s1n_tran = v(s1n)[length(v(s1n)) - 1]
alter vctl_hold dc = $&ctl_tran
alter vs1p_hold dc = $&s1p_tran
alter vs1n_hold dc = $&s1n_tran

* hold them for the small-signal analyses
op
let op_distance_mv = 1000 * max(abs(v(xota1.vctl) - ctl_tran), max(abs(v(v1p) - v1p_tran), abs(v(v1n) - v1n_tran)))
echo "op_distance_mv = $&op_distance_mv"

noise v(v1p, v1n) vrefp dec 20 1 10G
setplot noise1
set wr_singlescale
set wr_vecnames
wrdata noise.txt onoise_spectrum
.endc
.end
