* diosar filter start-up from a supply ramp

.option method=gear

.param lownoise=0
.param ramp=1u
.csparam ramp_s={ramp}
.param mixer_return=0.6

* supply ramp, with the full supply as its DC value for the operating point
vvdd vdd 0 dc {vdd} pwl(0 0 {ramp} {vdd})
vmode mode 0 {lownoise*vdd}
vhold hold 0 0

* PTAT reference into the ibias pin, running before the supply
bref 0 ibias i=10u*(temper+273.15)/300.15
rref ibias 0 1meg
cref ibias 0 1p

* The mixer's 100k returns to a source at the input node's operating voltage in place of the other
* benches' 1 uF, because that capacitor would take 0.1 s to charge and no loop of the IP could be seen.
iinp 0 inp dc 0
rmixp inp mixer_return 100k
cinp inp 0 0.2p
iinn 0 inn dc 0
rmixn inn mixer_return 100k
cinn inn 0 0.2p
vmixer mixer_return 0 {mixer_return}

* filter
xbias vdd 0 ibias sink_core sink_out gate_m1 bias
xbqp vdd 0 inp outp mode sink_core sink_out gate_m1 biquad
xbqn vdd 0 inn outn mode sink_core sink_out gate_m1 biquad

* next stage, tracking
xs vdd 0 outp outn topp topn hold sampler
xd vdd 0 topp topn 0 0 0 0 0 0 0 0 0 0 0 0 0 0 cdac

.save v(outp) v(outn) v(gate_m1) v(sink_core) v(sink_out) v(inp) v(inn)

.control
set worst_ns = 0
foreach mode 0 1
  alterparam lownoise=$mode

  * operating point, with the mixer returned to the input node's own voltage
  repeat 3
    reset
    op
    let input = (v(inp) + v(inn))/2
    alterparam mixer_return = $&input
  end
  reset
  op
  set ref_outp = $&v(outp)
  set ref_outn = $&v(outn)
  set ref_gate = $&v(gate_m1)
  set ref_core = $&v(sink_core)
  set ref_out = $&v(sink_out)

  * ramp the supply and follow every output and the M1 gate, taking the largest error
  tran 1n 2.2u
  let error = abs(v(outp) - $ref_outp)
  let next = abs(v(outn) - $ref_outn)
  let error = (error + next + abs(error - next))/2
  let next = abs(v(gate_m1) - $ref_gate)
  let error = (error + next + abs(error - next))/2
  let next = abs(v(sink_core) - $ref_core)
  let error = (error + next + abs(error - next))/2
  let next = abs(v(sink_out) - $ref_out)
  let error = (error + next + abs(error - next))/2
  let final_mv = 1000*error[length(error)-1]

  * Report the whole run as the settling time when the end is still outside 5 mV, so that a
  * loop that stays off fails the row.
  if final_mv < 5
    meas tran settled when error=5m cross=last
    let settle_ns = (settled - ramp_s)*1e9
  else
    let settle_ns = (2.2u - ramp_s)*1e9
  end
  if settle_ns < 0
    let settle_ns = 0
  end
  if $mode = 0
    let settle_wide_ns = settle_ns
    let final_wide_mv = final_mv
    print settle_wide_ns final_wide_mv
  else
    let settle_lownoise_ns = settle_ns
    let final_lownoise_mv = final_mv
    print settle_lownoise_ns final_lownoise_mv
  end
  if settle_ns > $worst_ns
    set worst_ns = $&settle_ns
  end
end
echo settle_ns = $worst_ns
.endc

.end
