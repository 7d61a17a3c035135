* cdac group weights on the drawn array

.param vcm={0.42*vdd}

* supply
vvdd vdd 0 {vdd}

* top plates held at the common mode by 10 Gohm only, so that a step drifts by
* less than 0.001 LSB over the run
vcm cm 0 {vcm}
rholdp cm topp 10g
rholdn cm topn 10g

* group inputs switched one at a time, P side from group 6 down, then N side,
* with 50 ps edges from the logic
vdp6 dp6 0 pwl(0 0 4n 0 4.05n {vdd})
vdp5 dp5 0 pwl(0 0 8n 0 8.05n {vdd})
vdp4 dp4 0 pwl(0 0 12n 0 12.05n {vdd})
vdp3 dp3 0 pwl(0 0 16n 0 16.05n {vdd})
vdp2 dp2 0 pwl(0 0 20n 0 20.05n {vdd})
vdp1 dp1 0 pwl(0 0 24n 0 24.05n {vdd})
vdp0 dp0 0 pwl(0 0 28n 0 28.05n {vdd})
vdn6 dn6 0 pwl(0 0 32n 0 32.05n {vdd})
vdn5 dn5 0 pwl(0 0 36n 0 36.05n {vdd})
vdn4 dn4 0 pwl(0 0 40n 0 40.05n {vdd})
vdn3 dn3 0 pwl(0 0 44n 0 44.05n {vdd})
vdn2 dn2 0 pwl(0 0 48n 0 48.05n {vdd})
vdn1 dn1 0 pwl(0 0 52n 0 52.05n {vdd})
vdn0 dn0 0 pwl(0 0 56n 0 56.05n {vdd})

* device under test
xdut vdd 0 topp topn dp6 dp5 dp4 dp3 dp2 dp1 dp0 dn6 dn5 dn4 dn3 dn2 dn1 dn0 cdac

.control
save v(topp) v(topn) v(vdd)
tran 10p 60n

* read both top plates just before each step and at the end; a group's weight is
* its differential step, because the top plates couple to each other
let supply = v(vdd)[0]
echo side group step_v > cdac.txt
let index = 0
while index < 14
  let before = 3.9n + 4n * index
  let after = before + 4n
  meas tran p_before find v(topp) at=$&before
  meas tran p_after find v(topp) at=$&after
  meas tran n_before find v(topn) at=$&before
  meas tran n_after find v(topn) at=$&after
  if index < 7
    let group = 6 - index
    let step = p_before - p_after
    let other = n_before - n_after
    let differential = step - other
    echo p $&group $&differential >> cdac.txt
  else
    let group = 13 - index
    let step = n_before - n_after
    let other = p_before - p_after
    let differential = step - other
    echo n $&group $&differential >> cdac.txt
  end
  echo step $&index group $&group own $&step other $&other
  unlet p_before p_after n_before n_after
  let index = index + 1
end

* total capacitance of one side in units, from the mean unit step
meas tran p_start find v(topp) at=3.9n
meas tran p_end find v(topp) at=31.9n
let lsb = (p_start - p_end) / 127
let ct_units = supply / lsb
print ct_units

* settling of the group-6 step to 1/4 LSB after the end of its input edge
meas tran p6_final find v(topp) at=7.9n
let p6_error = abs(v(topp) - p6_final) / lsb
meas tran p6_settled when p6_error=0.25 fall=last from=4.05n to=7.9n
let settle_p6_ns = (p6_settled - 4.05n) * 1e9
print settle_p6_ns
.endc
.end
