comparator offset and decision time

.option method=gear reltol=1e-4

.param vd=0 low=0
.param cm={vdd/3 - low*(vdd/3 - vdd/8)}
.csparam half={vdd/2}

vdd vdd 0 {vdd}
vclk clksrc 0 pulse({vdd} 0 2n 50p 50p 1.95n 4n)
rclk clksrc clk 50
ven ensrc 0 {vdd}
ren ensrc cmp_en 1k

vinp sourcep 0 {cm + vd/2}
vinn sourcen 0 {cm - vd/2}
rinp sourcep inp 100k
rinn sourcen inn 100k
xctp inp 0 cap_cmim w=20.8u l=20.8u m=1
xctn inn 0 cap_cmim w=20.8u l=20.8u m=1

xclk vdd 0 clk cmp_en clk_logic clk_cmp clkgen
xdut vdd 0 inp inn clk_cmp outp outn comparator
cbridgep outp 0 4f
cbridgen outn 0 4f
cbridgeclk clk_logic 0 4f

.control
* search the trip point at the sampled and at the lowest common mode
foreach level 0 1
  alterparam low = $level
  let below = -0.03
  let above = 0.03
  let step = 0
  repeat 14
    let middle = (below + above) / 2
    alterparam vd = $&middle
    reset
    tran 5p 3.95n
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
  let offset = 1000 * (below + above) / 2
  echo "search at level $level done after $&step steps, offset $&offset mV"
  if $level = 0
    let vos = offset
  else
    let vos_low = offset
  end
end

* time a decision with half an LSB of overdrive
alterparam low = 0
let drive = vos / 1000 + 0.002
alterparam vd = $&drive
reset
tran 5p 3.95n
meas tran tdec trig v(clk) val=$&half fall=1 targ v(outp) val=$&half rise=1
let decision_ps = 1e12 * tdec

echo "vos_mv = $&const.vos"
echo "vos_low_mv = $&const.vos_low"
echo "tdec_ps = $&decision_ps"
.endc
.end
