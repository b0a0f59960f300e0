Integrator loops in phi2
.param period = 67.57n
.param trelease = 0.7u
.param tphase2 = 1.31963u

* supply and bias
vdda vdda 0 {vdd}
vpd pds 0 0
vpdb pdbs 0 {vdd}
rpd pds pd 1k
rpdb pdbs pdb 1k
xbias vdda 0 pd pdb vcmo vcmi vcmc ib1 ib2 ib3 bias

* CMFB phases, clocked through reset and 9 clocks after it, then held in phi2
vph1 ph1s 0 dc 0 pulse(0 {vdd} 2n 0.5n 0.5n 29.8n {period} 20)
vph1b ph1bs 0 dc {vdd} pulse({vdd} 0 2n 0.5n 0.5n 29.8n {period} 20)
vph2a ph2a 0 dc 0 pulse(0 {vdd} 35.8n 0.5n 0.5n 29.8n {period} 19)
vph2s ph2s ph2a dc {vdd} pwl(0 0 {tphase2} 0 {tphase2+0.5n} {vdd})
vph2ba ph2ba 0 dc 0 pulse({vdd} 0 35.8n 0.5n 0.5n 29.8n {period} 19)
vph2bs ph2bs ph2ba dc 0 pwl(0 0 {tphase2} 0 {tphase2+0.5n} {-vdd})
rph1 ph1s ph1 200
rph1b ph1bs ph1b 200
rph2 ph2s ph2 200
rph2b ph2bs ph2b 200

* reset until release
vrst rsts 0 dc 0 pwl(0 {vdd} {trelease} {vdd} {trelease+0.5n} 0)
vrstb rstbs 0 dc {vdd} pwl(0 0 {trelease} 0 {trelease+0.5n} {vdd})
rrst rsts rst 200
rrstb rstbs rstb 200

* phi2 switch levels after release
vhi his 0 dc {vdd} pwl(0 0 {tphase2} 0 {tphase2+0.5n} {vdd})
vlo los 0 dc 0 pwl(0 {vdd} {tphase2} {vdd} {tphase2+0.5n} 0)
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
xi1 vdda 0 vcmo vcmo refp refn vcmo vcmi s1p s1n o1p o1n
+ zero one zero one zero one zero one hi lo hi lo zero one rst rstb integ1
vj1p s1p a1n dc 0 ac 0.5
vj1n s1n a1p dc 0 ac 0.5 180
xo1 vdda 0 a1p a1n o1p o1n ib1 vcmo ph1 ph1b ph2 ph2b rst rstb pd pdb ota1
xw1p o1p 0 cparasitic c=300f $ summer and wire estimate
xw1n o1n 0 cparasitic c=300f $ summer and wire estimate

* second integrator
xi2 vdda 0 o1p o1n vcmo vcmi s2p s2n o2p o2n
+ zero one zero one hi lo hi lo rst rstb integ2
vj2p s2p a2n dc 0 ac 0.5
vj2n s2n a2p dc 0 ac 0.5 180
xo2 vdda 0 a2p a2n o2p o2n ib2 vcmo ph1 ph1b ph2 ph2b rst rstb pd pdb ota2
xw2p o2p 0 cparasitic c=300f $ summer and wire estimate
xw2n o2n 0 cparasitic c=300f $ summer and wire estimate

* third integrator
xi3 vdda 0 o2p o2n vcmo vcmi s3p s3n o3p o3n
+ zero one zero one hi lo hi lo rst rstb integ3
vj3p s3p a3n dc 0 ac 0.5
vj3n s3n a3p dc 0 ac 0.5 180
xo3 vdda 0 a3p a3n o3p o3n ib3 vcmo ph1 ph1b ph2 ph2b rst rstb pd pdb ota2
xw3p o3p 0 cparasitic c=300f $ summer and wire estimate
xw3n o3n 0 cparasitic c=300f $ summer and wire estimate

* operating-point holds
* Each summing node gets 1 Tohm across Ci and 1 Tohm to 2 Vsum - Vout, so .op lands on the
* transient level with a DC path through the OTA. Each control node gets 1 Tohm from both
* outputs and 1 Tohm to 3 Vctl - Voutp - Voutn for the same reason.
rf1p o1p s1p 1e12
rf1n o1n s1n 1e12
rh1p s1p h1p 1e12
rh1n s1n h1n 1e12
vh1p h1p 0 0
vh1n h1n 0 0
rf2p o2p s2p 1e12
rf2n o2n s2n 1e12
rh2p s2p h2p 1e12
rh2n s2n h2n 1e12
vh2p h2p 0 0
vh2n h2n 0 0
rf3p o3p s3p 1e12
rf3n o3n s3n 1e12
rh3p s3p h3p 1e12
rh3n s3n h3n 1e12
vh3p h3p 0 0
vh3n h3n 0 0
rc1p o1p xo1.vctl 1e12
rc1n o1n xo1.vctl 1e12
rc1h xo1.vctl hc1 1e12
vhc1 hc1 0 0
rc2p o2p xo2.vctl 1e12
rc2n o2n xo2.vctl 1e12
rc2h xo2.vctl hc2 1e12
vhc2 hc2 0 0
rc3p o3p xo3.vctl 1e12
rc3n o3n xo3.vctl 1e12
rc3h xo3.vctl hc3 1e12
vhc3 hc3 0 0

.option method=gear reltol=1e-4
.control
save vdda s1p s1n o1p o1n s2p s2n o2p o2n s3p s3n o3p o3n xo1.vctl xo2.vctl xo3.vctl a1p a1n a2p a2n a3p a3n
tran 0.5n 2.2u 0 1n

* settled levels at the end of phi2
meas tran t1p find v(s1p) at=2.19u
set t1p_level = "$&t1p"
meas tran t1n find v(s1n) at=2.19u
set t1n_level = "$&t1n"
meas tran q1p find v(o1p) at=2.19u
set q1p_level = "$&q1p"
meas tran q1n find v(o1n) at=2.19u
set q1n_level = "$&q1n"
meas tran c1 find v(xo1.vctl) at=2.19u
set c1_level = "$&c1"
meas tran t2p find v(s2p) at=2.19u
set t2p_level = "$&t2p"
meas tran t2n find v(s2n) at=2.19u
set t2n_level = "$&t2n"
meas tran q2p find v(o2p) at=2.19u
set q2p_level = "$&q2p"
meas tran q2n find v(o2n) at=2.19u
set q2n_level = "$&q2n"
meas tran c2 find v(xo2.vctl) at=2.19u
set c2_level = "$&c2"
meas tran t3p find v(s3p) at=2.19u
set t3p_level = "$&t3p"
meas tran t3n find v(s3n) at=2.19u
set t3n_level = "$&t3n"
meas tran q3p find v(o3p) at=2.19u
set q3p_level = "$&q3p"
meas tran q3n find v(o3n) at=2.19u
set q3n_level = "$&q3n"
meas tran c3 find v(xo3.vctl) at=2.19u
set c3_level = "$&c3"

* hold every switch in phi2
* Operating points take the waveforms at time zero, which is the reset state, so the sources are
* made static here.
meas tran supply find v(vdda) at=2.19u
alter @vph1[pulse] = [ 0 0 0 1n 1n 1u 2u ]
alter @vph1b[pulse] = [ $&supply $&supply 0 1n 1n 1u 2u ]
alter @vph2a[pulse] = [ 0 0 0 1n 1n 1u 2u ]
alter @vph2s[pwl] = [ 0 $&supply 1u $&supply ]
alter @vph2ba[pulse] = [ $&supply $&supply 0 1n 1n 1u 2u ]
let negative = -supply
alter @vph2bs[pwl] = [ 0 $&negative 1u $&negative ]
alter @vrst[pwl] = [ 0 0 1u 0 ]
alter @vrstb[pwl] = [ 0 $&supply 1u $&supply ]
alter @vhi[pwl] = [ 0 $&supply 1u $&supply ]
alter @vlo[pwl] = [ 0 0 1u 0 ]

* set the holds
let value = 2 * t1p - q1p
set h1p_value = "$&value"
let value = 2 * t1n - q1n
set h1n_value = "$&value"
let value = 3 * c1 - q1p - q1n
set hc1_value = "$&value"
let value = 2 * t2p - q2p
set h2p_value = "$&value"
let value = 2 * t2n - q2n
set h2n_value = "$&value"
let value = 3 * c2 - q2p - q2n
set hc2_value = "$&value"
let value = 2 * t3p - q3p
set h3p_value = "$&value"
let value = 2 * t3n - q3n
set h3n_value = "$&value"
let value = 3 * c3 - q3p - q3n
set hc3_value = "$&value"

* step each hold by its remaining error
repeat 8
  alter @vh1p[dc] = $h1p_value
  alter @vh1n[dc] = $h1n_value
  alter @vhc1[dc] = $hc1_value
  alter @vh2p[dc] = $h2p_value
  alter @vh2n[dc] = $h2n_value
  alter @vhc2[dc] = $hc2_value
  alter @vh3p[dc] = $h3p_value
  alter @vh3n[dc] = $h3n_value
  alter @vhc3[dc] = $hc3_value
  op
  let value = $h1p_value + 2 * ($t1p_level - v(s1p))
  set h1p_value = "$&value"
  let value = $h1n_value + 2 * ($t1n_level - v(s1n))
  set h1n_value = "$&value"
  let value = $hc1_value + 3 * ($c1_level - v(xo1.vctl))
  set hc1_value = "$&value"
  let value = $h2p_value + 2 * ($t2p_level - v(s2p))
  set h2p_value = "$&value"
  let value = $h2n_value + 2 * ($t2n_level - v(s2n))
  set h2n_value = "$&value"
  let value = $hc2_value + 3 * ($c2_level - v(xo2.vctl))
  set hc2_value = "$&value"
  let value = $h3p_value + 2 * ($t3p_level - v(s3p))
  set h3p_value = "$&value"
  let value = $h3n_value + 2 * ($t3n_level - v(s3n))
  set h3n_value = "$&value"
  let value = $hc3_value + 3 * ($c3_level - v(xo3.vctl))
  set hc3_value = "$&value"
end

* compare the operating point with the transient
let distance = 0
let offset = abs(v(s1p) - $t1p_level)
if offset > distance
  let distance = offset
end
let offset = abs(v(s1n) - $t1n_level)
if offset > distance
  let distance = offset
end
let offset = abs(v(o1p) - $q1p_level)
if offset > distance
  let distance = offset
end
let offset = abs(v(o1n) - $q1n_level)
if offset > distance
  let distance = offset
end
let offset = abs(v(xo1.vctl) - $c1_level)
if offset > distance
  let distance = offset
end
let offset = abs(v(s2p) - $t2p_level)
if offset > distance
  let distance = offset
end
let offset = abs(v(s2n) - $t2n_level)
if offset > distance
  let distance = offset
end
let offset = abs(v(o2p) - $q2p_level)
if offset > distance
  let distance = offset
end
let offset = abs(v(o2n) - $q2n_level)
if offset > distance
  let distance = offset
end
let offset = abs(v(xo2.vctl) - $c2_level)
if offset > distance
  let distance = offset
end
let offset = abs(v(s3p) - $t3p_level)
if offset > distance
  let distance = offset
end
let offset = abs(v(s3n) - $t3n_level)
if offset > distance
  let distance = offset
end
let offset = abs(v(o3p) - $q3p_level)
if offset > distance
  let distance = offset
end
let offset = abs(v(o3n) - $q3n_level)
if offset > distance
  let distance = offset
end
let offset = abs(v(xo3.vctl) - $c3_level)
if offset > distance
  let distance = offset
end
let distance = 1e3 * distance
echo "op_distance_mv = $&distance"

* differential loop gains
ac dec 20 1k 10g
let loop1 = -(v(s1p) - v(s1n)) / (v(a1n) - v(a1p))
let loop2 = -(v(s2p) - v(s2n)) / (v(a2n) - v(a2p))
let loop3 = -(v(s3p) - v(s3n)) / (v(a3n) - v(a3p))

* phase margin at the first unity crossing
let k = 0
let count = length(frequency)
foreach index 1 2 3
  if $index = 1
    set margin_name = integ1_pm_deg
    set ugf_name = integ1_ugf_mhz
    let gain = mag(loop1)
    let phase = cph(loop1) * 180 / pi
  end
  if $index = 2
    set margin_name = integ2_pm_deg
    set ugf_name = integ2_ugf_mhz
    let gain = mag(loop2)
    let phase = cph(loop2) * 180 / pi
  end
  if $index = 3
    set margin_name = integ3_pm_deg
    set ugf_name = integ3_ugf_mhz
    let gain = mag(loop3)
    let phase = cph(loop3) * 180 / pi
  end
  if gain[0] < 1
    echo loop: integ$index has no gain above unity at the lowest frequency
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
    echo loop: integ$index loop gain never crosses unity
    quit 1
  end
  let fraction = (log(gain[found-1])) / (log(gain[found-1]) - log(gain[found]))
  let crossing = phase[found-1] + fraction * (phase[found] - phase[found-1])
  let margin = 180 + crossing
  let ugf = frequency[found-1] * (frequency[found] / frequency[found-1]) ^ fraction
  let ugf_mhz = real(ugf) / 1e6
  let margin_real = real(margin)
  echo "$margin_name = $&margin_real"
  echo "$ugf_name = $&ugf_mhz"
end
.endc
.end
