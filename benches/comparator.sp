drawn comparator alone: trip point at the lowest common mode and node capacitances

.option method=gear reltol=1e-4

.param vd=0
.param level=0.21
.param cm={level*vdd}

* feed the supply and an ideal 250 MHz clock, reset for 1 ns, then evaluation
vdd vdd 0 {vdd}
vclk clk 0 pulse(0 {vdd} 1n 50p 50p 1.95n 4n)

* hold the inputs on the top-plate capacitance, fed from the common mode through 100 k
vinp sourcep 0 {cm + vd/2}
vinn sourcen 0 {cm - vd/2}
rinp sourcep inp 100k
rinn sourcen inn 100k
xctp inp 0 cap_cmim w=20.8u l=20.8u m=1
xctn inn 0 cap_cmim w=20.8u l=20.8u m=1

xcmp vdd 0 inp inn clk outp outn comparator
cloadp outp 0 4f
cloadn outn 0 4f

* probe the drains and the latch nodes in AC, each open until its run turns it on
idrainp 0 xcmp.drainp dc 0 ac 0
idrainn 0 xcmp.drainn dc 0 ac 0
ilatchp 0 xcmp.latchp dc 0 ac 0
ilatchn 0 xcmp.latchn dc 0 ac 0

.control
save v(outp) v(outn) v(xcmp.drainp) v(xcmp.drainn) v(xcmp.latchp) v(xcmp.latchn)

* bisect the trip point over +-20 mV, about five sigma at ff, to 0.16 mV, each step a fresh run through one
* reset and one decision
let below = -0.02
let above = 0.02
let step = 0
repeat 8
  let middle = (below + above) / 2
  alterparam vd = $&middle
  reset
  tran 20p 2.95n
  let last = length(time) - 1
  let decision = v(outp)[last] - v(outn)[last]
  set result = $&decision
  set run = $curplot
  setplot const
  destroy $run
  if $result > 0
    let above = middle
  else
    let below = middle
  end
  let step = step + 1
end
let vos = 1000 * (below + above) / 2
echo "search done after $&step steps"

* measure each node in reset by a 1 A AC current into it at 1 GHz
alterparam vd = 0
reset
foreach node drainp drainn latchp latchn
  alter i$node acmag = 1
  ac lin 1 1g 1g
  let femtofarads = 1e15 * imag(1 / v(xcmp.$node)) / (2 * pi * 1e9)
  set value = $&femtofarads
  set run = $curplot
  setplot const
  destroy $run
  let c_$node = $value
  alter i$node acmag = 0
end

let drain_difference = abs(c_drainp - c_drainn)
let latch_difference = abs(c_latchp - c_latchn)
* leave the figure out when the trip point lies at the edge of the window, so that the run fails
if abs(vos) < 19.8
  echo "vos_low_mv = $&vos"
else
  echo "trip point $&vos mV at the edge of the search window"
end
echo "cdrainp_ff = $&c_drainp"
echo "cdrainn_ff = $&c_drainn"
echo "clatchp_ff = $&c_latchp"
echo "clatchn_ff = $&c_latchn"
echo "cdrain_diff_ff = $&drain_difference"
echo "clatch_diff_ff = $&latch_difference"
.endc
.end
