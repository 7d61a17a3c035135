model block run: comparator offset, decision time and noise at both ends of the common mode

.param vd=0 low=0 feed=100k rhold=1e12 start=1
.param cm={0.42*vdd - low*vdd/4.8}
.csparam half={vdd/2}
.csparam third={vdd/3}
.csparam small={vdd/614}

* supplies, clock and enable
vddcmp vddcmp 0 {vdd}
vddclk vddclk 0 {vdd}
vclk clksrc 0 pulse({vdd*start} 0 2n 50p 50p 1.95n 4n)
rclk clksrc clk 50
ven ensrc 0 {vdd}
ren ensrc cmp_en 1k

* held top plates
* The 100 k feeds set the operating point only, so the top plates float through a decision and keep the
* kickback. The .noise run feeds them through 50 ohm from the differential source.
vcm sourcecm 0 {cm}
vdiff sourcep sourcecm dc {vd} ac 1
rinp sourcep inp {feed}
rinn sourcecm inn {feed}
xctp inp 0 cap_cmim w=20.8u l=20.8u m=1
xctn inn 0 cap_cmim w=20.8u l=20.8u m=1

xclk vddclk 0 clk cmp_en clk_logic clk_cmp clkgen
xdut vddcmp 0 inp inn clk_cmp outp outn comparator
cwire clk_cmp 0 6f
cbridgep outp 0 4f
cbridgen outn 0 4f
cbridgeclk clk_logic 0 4f

* Hold the pair drains at their mid-integration level through 1 H chokes for the .noise operating point
rholdp xdut.drainp chokep {rhold}
rholdn xdut.drainn choken {rhold}
lholdp chokep holdp 1
lholdn choken holdn 1
vholdp holdp 0 {vdd/6}
vholdn holdn 0 {vdd/6}

.control
foreach level 0 1
  alterparam low = $level

  * search the trip point, each step a fresh run with one reset phase and one decision read at 3.95 ns
  let below = -0.03
  let above = 0.03
  repeat 9
    let middle = (below + above) / 2
    alterparam vd = $&middle
    reset
    tran 20p 3.95n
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
  end
  let offset = (below + above) / 2

  * time a decision with a small drive beyond the offset
  let drive = offset + $&small
  alterparam vd = $&drive
  reset
  tran 10p 4.4n
  meas tran tsmall trig v(clk) val=$&half fall=1 targ v(outp) val=$&half rise=1
  set decision_small = $&tsmall
  meas tran tlogic trig v(clk) val=$&half rise=1 targ v(clk_logic) val=$&half rise=1
  set logic_delay = $&tlogic
  destroy all

  * and with sixteen times that drive at the sampled common mode
  if $level = 0
    let drive = offset + 16 * $&small
    alterparam vd = $&drive
    reset
    tran 10p 4n
    meas tran tstrong trig v(clk) val=$&half fall=1 targ v(outp) val=$&half rise=1
    set decision_strong = $&tstrong
    destroy all
  end

  * time the integration phase, which the drawn cell's drain wiring stretches past 1 ns at ss
  alterparam vd = 0
  reset
  tran 2p 3.6n
  meas tran tint trig v(clk_cmp) val=$&half rise=1 targ v(xdut.drainp) val=$&third rise=1
  set integration = $&tint
  destroy all

  * input-referred noise of the integration phase, weighted by its window
  alterparam feed = 50
  alterparam rhold = 1m
  alterparam start = 0
  reset
  noise v(xdut.drainp, xdut.drainn) vdiff dec 20 1e6 1e11
  setplot previous
  let f = frequency
  let n = length(f)
  let window = inoise_spectrum^2 * (sin(pi*f*$integration)/(pi*f*$integration))^2
  let strips = (window[1,n-1] + window[0,n-2]) / 2 * (f[1,n-1] - f[0,n-2])
  let noise_level = sqrt(mean(strips) * (n - 1))
  set noise_level = $&noise_level
  set offset = $&const.offset
  alterparam feed = 100k
  alterparam rhold = 1e12
  alterparam start = 1

  if $level = 0
    echo "vos_v = $offset"
    echo "tdec_s = $decision_small"
    echo "tdec_strong_s = $decision_strong"
    echo "logic_delay_s = $logic_delay"
    echo "noise_cmp_v = $noise_level"
  else
    echo "vos_low_v = $offset"
    echo "tdec_low_s = $decision_small"
    echo "noise_cmp_low_v = $noise_level"
  end
end
.endc

.end
