Integrator loops in phi2
.param period = 67.57n
.param nclocks = 19
.param trelease = 0.7u
.param tphase2 = {nclocks * period + 2n}

* supply and bias
vdda vdda 0 {vdd}
vpd pds 0 0
vpdb pdbs 0 {vdd}
rpd pds pd 1k
rpdb pdbs pdb 1k
xbias vdda 0 pd pdb vcmo vcmi vcmc ib1 ib2 ib3 bias

* CMFB phases
* Every source starts at its phi2 level, because an operating point evaluates PULSE and PWL at
* time zero. The phases run for nclocks clocks and then rest in phi2.
vph1 ph1s 0 pulse(0 {vdd} 5n 0.5n 0.5n 29.8n {period} {nclocks})
vph1b ph1bs 0 pulse({vdd} 0 5n 0.5n 0.5n 29.8n {period} {nclocks})
vph2 ph2s 0 pulse({vdd} 0 1n 0.5n 0.5n 37.8n {period} {nclocks})
vph2b ph2bs 0 pulse(0 {vdd} 1n 0.5n 0.5n 37.8n {period} {nclocks})
rph1 ph1s ph1 200
rph1b ph1bs ph1b 200
rph2 ph2s ph2 200
rph2b ph2bs ph2b 200

* reset after time zero until release
vrst rsts 0 pwl(0 0 1n 0 1.5n {vdd} {trelease} {vdd} {trelease+0.5n} 0)
vrstb rstbs 0 pwl(0 {vdd} 1n {vdd} 1.5n 0 {trelease} 0 {trelease+0.5n} {vdd})
rrst rsts rst 200
rrstb rstbs rstb 200

* integrator switches open until the final phi2
vhi his 0 pwl(0 {vdd} 1n {vdd} 1.5n 0 {tphase2} 0 {tphase2+0.5n} {vdd})
vlo los 0 pwl(0 0 1n 0 1.5n {vdd} {tphase2} {vdd} {tphase2+0.5n} 0)
rhi his hi 200
rlo los lo 200
rzero 0 zero 200
rone vdda one 200

* reference
vrefp refps 0 0.9
vrefn refns 0 0.3
rrefp refps refp 20
rrefn refns refn 20

* first integrator
xi1 vdda 0 vcmo vcmo refp refn vcmo vcmi ib1 s1p s1n a1n a1p k1c k1o o1p o1n
+ zero one zero one zero one zero one hi lo hi lo zero one rst rstb ph1 ph1b ph2 ph2b
+ zero one pd pdb integ1
vj1p s1p a1n dc 0 ac 0.5
vj1n s1n a1p dc 0 ac 0.5 180
vk1 k1o k1c dc 0 ac 0
ik1 0 k1c dc 0 ac 0
xw1p o1p 0 cparasitic c=300f $ summer and wire estimate
xw1n o1n 0 cparasitic c=300f $ summer and wire estimate

* second integrator
xi2 vdda 0 o1p o1n vcmo vcmi s2p s2n o2p o2n
+ zero one zero one hi lo hi lo rst rstb integ2
vj2p s2p a2n dc 0 ac 0.5
vj2n s2n a2p dc 0 ac 0.5 180
xo2 vdda 0 a2p a2n o2p o2n ib2 vcmo k2o vnom2 rst rstb pd pdb ota2
xc2 vdda 0 o2p o2n vcmo vnom2 k2c ph1 ph1b ph2 ph2b rst rstb pd pdb cmfb cside=8.2u
vk2 k2o k2c dc 0 ac 0
ik2 0 k2c dc 0 ac 0
xw2p o2p 0 cparasitic c=300f $ summer and wire estimate
xw2n o2n 0 cparasitic c=300f $ summer and wire estimate

* third integrator
xi3 vdda 0 o2p o2n vcmo vcmi s3p s3n o3p o3n
+ zero one zero one hi lo hi lo rst rstb integ3
vj3p s3p a3n dc 0 ac 0.5
vj3n s3n a3p dc 0 ac 0.5 180
xo3 vdda 0 a3p a3n o3p o3n ib3 vcmo k3o vnom3 rst rstb pd pdb ota2
xc3 vdda 0 o3p o3n vcmo vnom3 k3c ph1 ph1b ph2 ph2b rst rstb pd pdb cmfb cside=8.2u
vk3 k3o k3c dc 0 ac 0
ik3 0 k3c dc 0 ac 0
xw3p o3p 0 cparasitic c=300f $ summer and wire estimate
xw3n o3n 0 cparasitic c=300f $ summer and wire estimate

* operating-point holds
* Each summing node gets 10 Mohm across Ci and 10 Mohm to 2 Vsum - Vout, and each control node
* 100 Mohm from both outputs and to 3 Vctl - Voutp - Voutn, so the operating point has a DC path
* to the transient levels. They swamp the switch leakage at ff_hot, and their corners lie below
* 50 kHz, three decades under the loop crossings.
rf1p o1p s1p 10meg
rf1n o1n s1n 10meg
rh1p s1p h1p 10meg
rh1n s1n h1n 10meg
vh1p h1p 0 0
vh1n h1n 0 0
rf2p o2p s2p 10meg
rf2n o2n s2n 10meg
rh2p s2p h2p 10meg
rh2n s2n h2n 10meg
vh2p h2p 0 0
vh2n h2n 0 0
rf3p o3p s3p 10meg
rf3n o3n s3n 10meg
rh3p s3p h3p 10meg
rh3n s3n h3n 10meg
vh3p h3p 0 0
vh3n h3n 0 0
rc1p o1p k1c 100meg
rc1n o1n k1c 100meg
rc1h k1c hc1 100meg
vhc1 hc1 0 0
rc2p o2p k2c 100meg
rc2n o2n k2c 100meg
rc2h k2c hc2 100meg
vhc2 hc2 0 0
rc3p o3p k3c 100meg
rc3n o3n k3c 100meg
rc3h k3c hc3 100meg
vhc3 hc3 0 0

* starting point for the operating points
.nodeset v(s1p)={vdd/4} v(s1n)={vdd/4} v(o1p)={vdd/2} v(o1n)={vdd/2} v(k1c)=0.4
.nodeset v(s2p)={vdd/4} v(s2n)={vdd/4} v(o2p)={vdd/2} v(o2n)={vdd/2} v(k2c)=0.4
.nodeset v(s3p)={vdd/4} v(s3n)={vdd/4} v(o3p)={vdd/2} v(o3n)={vdd/2} v(k3c)=0.4

.option method=gear reltol=1e-4
.control
save vdda s1p s1n o1p o1n k1c s2p s2n o2p o2n k2c s3p s3n o3p o3n k3c
+ a1p a1n a2p a2n a3p a3n k1o k2o k3o vk1#branch vk2#branch vk3#branch
tran 0.5n 2.2u 0 1n
set tranplot = $curplot

* settled levels at the end of the final phi2
let last = length(time) - 1
let level = vector(15) * 0
let level[0] = v(s1p)[last]
let level[1] = v(s1n)[last]
let level[2] = v(o1p)[last]
let level[3] = v(o1n)[last]
let level[4] = v(k1c)[last]
let level[5] = v(s2p)[last]
let level[6] = v(s2n)[last]
let level[7] = v(o2p)[last]
let level[8] = v(o2n)[last]
let level[9] = v(k2c)[last]
let level[10] = v(s3p)[last]
let level[11] = v(s3n)[last]
let level[12] = v(o3p)[last]
let level[13] = v(o3n)[last]
let level[14] = v(k3c)[last]

* first holds from the transient levels
let hold = vector(9) * 0
let hold[0] = 2 * level[0] - level[2]
let hold[1] = 2 * level[1] - level[3]
let hold[2] = 3 * level[4] - level[2] - level[3]
let hold[3] = 2 * level[5] - level[7]
let hold[4] = 2 * level[6] - level[8]
let hold[5] = 3 * level[9] - level[7] - level[8]
let hold[6] = 2 * level[10] - level[12]
let hold[7] = 2 * level[11] - level[13]
let hold[8] = 3 * level[14] - level[12] - level[13]
let reached = vector(15) * 0
let distance = 1
let pass = 0

* step each hold by its remaining error, four passes at most
while pass < 4
  let value = hold[0]
  alter vh1p dc = $&value
  let value = hold[1]
  alter vh1n dc = $&value
  let value = hold[2]
  alter vhc1 dc = $&value
  let value = hold[3]
  alter vh2p dc = $&value
  let value = hold[4]
  alter vh2n dc = $&value
  let value = hold[5]
  alter vhc2 dc = $&value
  let value = hold[6]
  alter vh3p dc = $&value
  let value = hold[7]
  alter vh3n dc = $&value
  let value = hold[8]
  alter vhc3 dc = $&value
  setplot $tranplot
  op
  if length(v(s1p)) > 1
    echo loop: operating point did not converge
    quit 1
  end
  set opplot = $curplot
  setplot $tranplot
  let reached[0] = {$opplot}.s1p
  let reached[1] = {$opplot}.s1n
  let reached[2] = {$opplot}.o1p
  let reached[3] = {$opplot}.o1n
  let reached[4] = {$opplot}.k1c
  let reached[5] = {$opplot}.s2p
  let reached[6] = {$opplot}.s2n
  let reached[7] = {$opplot}.o2p
  let reached[8] = {$opplot}.o2n
  let reached[9] = {$opplot}.k2c
  let reached[10] = {$opplot}.s3p
  let reached[11] = {$opplot}.s3n
  let reached[12] = {$opplot}.o3p
  let reached[13] = {$opplot}.o3n
  let reached[14] = {$opplot}.k3c
  let distance = 1e3 * vecmax(abs(reached - level))
  echo "loop: pass $&pass, operating point $&distance mV from the transient"
  if distance < 0.2
    break
  end
  let outcm = (level[2] + level[3] - reached[2] - reached[3]) / 2
  let outdm = level[2] - level[3] - reached[2] + reached[3]
  let sumcm = (level[0] + level[1] - reached[0] - reached[1]) / 2
  let hold[0] = hold[0] + 2 * sumcm - outcm - outdm / 2
  let hold[1] = hold[1] + 2 * sumcm - outcm + outdm / 2
  let hold[2] = hold[2] - 2 * outcm
  let outcm = (level[7] + level[8] - reached[7] - reached[8]) / 2
  let outdm = level[7] - level[8] - reached[7] + reached[8]
  let sumcm = (level[5] + level[6] - reached[5] - reached[6]) / 2
  let hold[3] = hold[3] + 2 * sumcm - outcm - outdm / 2
  let hold[4] = hold[4] + 2 * sumcm - outcm + outdm / 2
  let hold[5] = hold[5] - 2 * outcm
  let outcm = (level[12] + level[13] - reached[12] - reached[13]) / 2
  let outdm = level[12] - level[13] - reached[12] + reached[13]
  let sumcm = (level[10] + level[11] - reached[10] - reached[11]) / 2
  let hold[6] = hold[6] + 2 * sumcm - outcm - outdm / 2
  let hold[7] = hold[7] + 2 * sumcm - outcm + outdm / 2
  let hold[8] = hold[8] - 2 * outcm
  let pass = pass + 1
end
let op_distance_mv = distance
echo "op_distance_mv = $&op_distance_mv"

* A point this far off is a fallback, not the held phi2 state.
if distance > 5
  echo loop: operating point lies $&distance mV from the settled transient
  quit 1
end

* differential loop gains
ac dec 20 100k 10g
let loop1 = -(v(s1p) - v(s1n)) / (v(a1n) - v(a1p))
let loop2 = -(v(s2p) - v(s2n)) / (v(a2n) - v(a2p))
let loop3 = -(v(s3p) - v(s3n)) / (v(a3n) - v(a3p))
set diffplot = $curplot

* common-mode loops, voltage injection
alter @vj1p[acmag] = 0
alter @vj1n[acmag] = 0
alter @vj2p[acmag] = 0
alter @vj2n[acmag] = 0
alter @vj3p[acmag] = 0
alter @vj3n[acmag] = 0
alter @vk1[acmag] = 1
alter @vk2[acmag] = 1
alter @vk3[acmag] = 1
ac dec 20 100k 10g
let voltage1 = -v(k1c) / v(k1o)
let voltage2 = -v(k2c) / v(k2o)
let voltage3 = -v(k3c) / v(k3o)
set voltageplot = $curplot

* common-mode loops, current injection
alter @vk1[acmag] = 0
alter @vk2[acmag] = 0
alter @vk3[acmag] = 0
alter @ik1[acmag] = 1
alter @ik2[acmag] = 1
alter @ik3[acmag] = 1
ac dec 20 100k 10g
let current1 = (i(vk1) - 1) / i(vk1)
let current2 = (i(vk2) - 1) / i(vk2)
let current3 = (i(vk3) - 1) / i(vk3)

* combine both injections
let loop1 = {$diffplot}.loop1
let loop2 = {$diffplot}.loop2
let loop3 = {$diffplot}.loop3
let cm1 = ({$voltageplot}.voltage1 * current1 - 1) / ({$voltageplot}.voltage1 + current1 + 2)
let cm2 = ({$voltageplot}.voltage2 * current2 - 1) / ({$voltageplot}.voltage2 + current2 + 2)
let cm3 = ({$voltageplot}.voltage3 * current3 - 1) / ({$voltageplot}.voltage3 + current3 + 2)

* phase margin at the first unity crossing
let count = length(frequency)
foreach index 1 2 3 4 5 6
  if $index = 1
    let target = loop1
    set figure = integ1_pm_deg
  end
  if $index = 2
    let target = loop2
    set figure = integ2_pm_deg
  end
  if $index = 3
    let target = loop3
    set figure = integ3_pm_deg
  end
  if $index = 4
    let target = cm1
    set figure = integ1_cm_pm_deg
  end
  if $index = 5
    let target = cm2
    set figure = integ2_cm_pm_deg
  end
  if $index = 6
    let target = cm3
    set figure = integ3_cm_pm_deg
  end
  let gain = mag(target)
  let phase = cph(target) * 180 / pi
  let start = phase[0]
  if gain[0] < 1
    echo loop: $figure has no gain above unity at the lowest frequency
    quit 1
  end
  if start > 45
    echo loop: $figure starts at $&start degrees, not a negative feedback loop
    quit 1
  end
  if start < -120
    echo loop: $figure starts at $&start degrees, not a negative feedback loop
    quit 1
  end
  let k = 1
  let found = 0
  while k < count
    if gain[k] < 1
      let found = k
      break
    end
    let k = k + 1
  end
  if found = 0
    echo loop: $figure never crosses unity
    quit 1
  end
  let fraction = log(gain[found-1]) / (log(gain[found-1]) - log(gain[found]))
  let crossing = phase[found-1] + fraction * (phase[found] - phase[found-1])
  let margin = real(180 + crossing)
  let ugf_mhz = real(frequency[found-1] * (frequency[found] / frequency[found-1]) ^ fraction) / 1e6
  echo "loop: $figure crosses unity at $&ugf_mhz MHz"
  echo "$figure = $&margin"
end
.endc
.end
