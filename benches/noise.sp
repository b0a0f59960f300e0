First integrator noise in its transfer phase

* phi2 of an active clock, with the CMFB clocked for the settling transient
.param tclk = 67.5676n
.param nclocks = 40
.param tsettle = {nclocks * tclk + 200n}

* supplies and references
vdda VDDA 0 {vdd}
vssa VSSA 0 0
vrefp refp_in 0 dc 0.9 ac 1
rrefp refp_in REFP 20
vrefn refn_in 0 0.3
rrefn refn_in REFN 20
vinp inp_in 0 0.6
rinp inp_in INP 1k
vinn inn_in 0 0.6
rinn inn_in INN 1k

* controls held in phi2 with Y high
* Every source starts at its phi2 level, because an operating point evaluates PULSE at time
* zero. The CMFB phases run for nclocks clocks and then rest in phi2.
vhi HI 0 {vdd}
vlo LO 0 0
vph1 ph1_in 0 pulse(0 {vdd} 5n 0.5n 0.5n 29.8n {tclk} {nclocks})
vph1b ph1b_in 0 pulse({vdd} 0 5n 0.5n 0.5n 29.8n {tclk} {nclocks})
vph2 ph2_in 0 pulse({vdd} 0 1n 0.5n 0.5n 37.8n {tclk} {nclocks})
vph2b ph2b_in 0 pulse(0 {vdd} 1n 0.5n 0.5n 37.8n {tclk} {nclocks})
rph1 ph1_in PH1 200
rph1b ph1b_in PH1B 200
rph2 ph2_in PH2 200
rph2b ph2b_in PH2B 200

xbias VDDA VSSA LO HI VCMO VCMI VCMC IB1 IB2 IB3 bias
xinteg1 VDDA VSSA INP INN REFP REFN VCMO VCMI IB1 S1P S1N S1P S1N CTL1 CTL1 V1P V1N
+ LO HI LO HI LO HI LO HI HI LO HI LO LO HI LO HI PH1 PH1B PH2 PH2B LO HI LO HI integ1

* summing-node current for the transimpedance
izsum 0 S1P dc 0 ac 0

* the corner's Cs, read in the AC pass from a lone MIM capacitor of the size of integ1's xcsp
vcs cs_top 0 dc 0 ac 0
xcs cs_top 0 cap_cmim w=31.62u l=31.62u

* next-stage load of V1
xload1p V1P VSSA cap_cmim w=12.91u l=12.91u
xload1n V1N VSSA cap_cmim w=12.91u l=12.91u

* operating-point holds
* Each summing node gets 1 Gohm across Ci and 1 Gohm to 2 Vsum - Vout, and the control node
* 1 Gohm from both outputs and to 3 Vctl - Voutp - Voutn. They are noiseless and their
* summing-node corner lies near 35 Hz. Leakage moves the held nodes, and the passes below take
* that error out.
rf1p V1P S1P 1g noisy=0
rf1n V1N S1N 1g noisy=0
rh1p S1P h1p 1g noisy=0
rh1n S1N h1n 1g noisy=0
vh1p h1p 0 0
vh1n h1n 0 0
rc1p V1P CTL1 1g noisy=0
rc1n V1N CTL1 1g noisy=0
rc1h CTL1 hc1 1g noisy=0
vhc1 hc1 0 0

* starting point for the operating points
.nodeset v(S1P)={vdd/4} v(S1N)={vdd/4} v(V1P)={vdd/2} v(V1N)={vdd/2} v(CTL1)=0.4

.csparam tsettle = {tsettle}
.options method=gear reltol=1e-4 itl1=500

.control
save S1P S1N V1P V1N CTL1

* settle the switched-capacitor nodes
tran 0.2n $&tsettle
set tranplot = $curplot
let last = length(time) - 1
let level = vector(5) * 0
let level[0] = v(s1p)[last]
let level[1] = v(s1n)[last]
let level[2] = v(v1p)[last]
let level[3] = v(v1n)[last]
let level[4] = v(ctl1)[last]
let hold = vector(3) * 0
let hold[0] = 2 * level[0] - level[2]
let hold[1] = 2 * level[1] - level[3]
let hold[2] = 3 * level[4] - level[2] - level[3]
let reached = vector(5) * 0
let distance = 1
let pass = 0

* step each hold by its remaining error, twelve passes at most
while pass < 12
  let value = hold[0]
  alter vh1p dc = $&value
  let value = hold[1]
  alter vh1n dc = $&value
  let value = hold[2]
  alter vhc1 dc = $&value
  setplot $tranplot
  op
  if length(v(s1p)) > 1
    echo noise: operating point did not converge
    quit 1
  end
  set opplot = $curplot
  setplot $tranplot
  let reached[0] = {$opplot}.s1p
  let reached[1] = {$opplot}.s1n
  let reached[2] = {$opplot}.v1p
  let reached[3] = {$opplot}.v1n
  let reached[4] = {$opplot}.ctl1
  let distance = 1e3 * vecmax(abs(reached - level))
  echo "noise: pass $&pass, operating point $&distance mV from the transient"
  if distance < 0.2
    break
  end
  let outcm = (level[2] + level[3] - reached[2] - reached[3]) / 2
  let outdm = level[2] - level[3] - reached[2] + reached[3]
  let sumcm = (level[0] + level[1] - reached[0] - reached[1]) / 2
  let hold[0] = hold[0] + 2 * sumcm - outcm - outdm / 2
  let hold[1] = hold[1] + 2 * sumcm - outcm + outdm / 2
  let hold[2] = hold[2] - 2 * outcm
  let pass = pass + 1
end
let op_distance_mv = distance
echo "op_distance_mv = $&op_distance_mv"

* A point this far off is a fallback, not the held phi2 state.
if distance > 5
  echo noise: operating point lies $&distance mV from the settled transient
  quit 1
end

* drop the transient save list, which would leave the noise plot empty
delete all
* keep each device's spectrum, for the grouping of the estimate
noise v(v1p, v1n) vrefp dec 20 1 10G 1
* the spectrum plot comes just before the integrated one
setplot previous
set filetype=ascii
write noise.raw

* the same sources at the summing nodes, where a transfer takes its charge
noise v(s1p, s1n) vrefp dec 20 1 10G 1
setplot previous
write noise_sum.raw

* transimpedance from a summing-node current to V1
alter vrefp acmag = 0
alter izsum acmag = 1
alter vcs acmag = 1
ac dec 20 1 10G
let zmag = abs(v(v1p) - v(v1n))
let cs = abs(i(vcs) / (2 * pi * frequency))
set wr_singlescale
set wr_vecnames
wrdata transimpedance.txt zmag cs
.endc
.end
