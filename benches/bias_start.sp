Bias start-up and supply ramp
.param trelease = 1u
.param tramp = 10u
.param tread = 12u

* supplies
vdda vdda 0 {vdd}
vramp vddr 0 pwl(0 0 {tramp} {vdd})

* release from power-down
vpd pds 0 pwl(0 {vdd} {trelease} {vdd} {trelease+1n} 0)
vpdb pdbs 0 pwl(0 0 {trelease} 0 {trelease+1n} {vdd})
rpd pds pd 1k
rpdb pdbs pdb 1k
xrelease vdda 0 pd pdb vcmo vcmi vcmc ib1 ib2 ib3 bias
vsense1 ib1 d1 0
xd1 d1 d1 0 0 sg13_lv_nmos w=5u l=0.5u ng=1
xd2 ib2 ib2 0 0 sg13_lv_nmos w=2u l=0.5u ng=1
xd3 ib3 ib3 0 0 sg13_lv_nmos w=2u l=0.5u ng=1

* supply ramp with power-down low
rpdr 0 pdr 1k
rpdbr vddr pdbr 1k
xramp vddr 0 pdr pdbr vcmor vcmir vcmcr ib1r ib2r ib3r bias
vsense2 ib1r d1r 0
xd1r d1r d1r 0 0 sg13_lv_nmos w=5u l=0.5u ng=1
xd2r ib2r ib2r 0 0 sg13_lv_nmos w=2u l=0.5u ng=1
xd3r ib3r ib3r 0 0 sg13_lv_nmos w=2u l=0.5u ng=1

.option method=gear reltol=1e-4
.control
save i(vsense1) i(vsense2)
tran 1n 12u 0 5n

* read the currents at 12 us, 1 us and 2 us after the ramp and the release
linearize i(vsense1) i(vsense2)
meas tran ifinal find i(vsense1) at=12u
meas tran iramp find i(vsense2) at=12u
if ifinal < 1e-7
  echo bias_start: released bias draws no current
  quit 1
end

* find the last sample outside 5 %
let relative = abs(i(vsense1) / ifinal - 1)
let k = length(time) - 1
let last = -1
while k >= 0
  if relative[k] > 0.05
    let last = time[k]
    break
  end
  let k = k - 1
end
if last < 1u
  echo bias_start: no sample outside 5 % after release
  quit 1
end
let settle = (last - 1u) * 1e6
let ratio = iramp / ifinal
echo "settle_us = $&settle"
echo "ramp_ratio = $&ratio"
.endc
.end
