* diosar filter start-up from a supply ramp

.include ../spice/filter.spice

.option method=gear

.param lownoise=0
.param ramp=1u
.csparam ramp_s={ramp}
.csparam run_s={ramp + 1.2u}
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
xf vdd 0 inp inn ibias mode outp outn filter

* next stage, tracking
xs vdd 0 outp outn topp topn hold sampler
xd vdd 0 topp topn 0 0 0 0 0 0 0 0 0 0 0 0 0 0 cdac

.save v(vdd) v(outp) v(outn) v(xf.vgp) v(xf.vgn) v(xf.gate_m1) v(xf.sink_core) v(xf.sink_out) v(xf.xtia.tail) v(inp) v(inn)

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
  set ref_gate = $&v(xf.gate_m1)
  set ref_core = $&v(xf.sink_core)
  set ref_out = $&v(xf.sink_out)
  set ref_vgp = $&v(xf.vgp)
  set ref_vgn = $&v(xf.vgn)
  let vg_op = 1000*(v(xf.vgp) + v(xf.vgn))/2
  set vg_op_mv = $&vg_op

  * ramp the supply and follow every output and the M1 gate, taking the largest error
  tran 1n $&run_s
  let vdd_end = v(vdd)[length(v(vdd))-1]
  let vg_op_mv = $vg_op_mv
  let error = abs(v(outp) - $ref_outp)
  let next = abs(v(outn) - $ref_outn)
  let error = (error + next + abs(error - next))/2
  let next = abs(v(xf.vgp) - $ref_vgp)
  let error = (error + next + abs(error - next))/2
  let next = abs(v(xf.vgn) - $ref_vgn)
  let error = (error + next + abs(error - next))/2
  let next = abs(v(xf.gate_m1) - $ref_gate)
  let error = (error + next + abs(error - next))/2
  let next = abs(v(xf.sink_core) - $ref_core)
  let error = (error + next + abs(error - next))/2
  let next = abs(v(xf.sink_out) - $ref_out)
  let error = (error + next + abs(error - next))/2
  let final_mv = 1000*error[length(error)-1]

  * Judge the end state on its own, because .op can land in the TIA's second stable state too. There the
  * input pair is off, VG sits near 0.85 V and the pair's tail node near vdd.
  let last = length(error)-1
  let vg_end_mv = 1000*(v(xf.vgp)[last] + v(xf.vgn)[last])/2
  let tail_drop_mv = 1000*(v(vdd)[last] - v(xf.xtia.tail)[last])
  let vg_limit_mv = 500*vdd_end
  set settled_right = 0
  if final_mv < 5
    if vg_end_mv < vg_limit_mv
      if tail_drop_mv > 100
        set settled_right = 1
      end
    end
  end

  * Report the whole run, ramp included, as the settling time when the end is still outside 5 mV or in the
  * wrong state. The run lasts 1.2 us past the ramp, so such a run fails the row whatever the ramp.
  if $settled_right = 1
    meas tran settled when error=5m cross=last
    let settle_ns = (settled - ramp_s)*1e9
    if settle_ns < 0
      let settle_ns = 0
    end
  else
    let settle_ns = run_s*1e9
  end
  if $mode = 0
    let settle_wide_ns = settle_ns
    let final_wide_mv = final_mv
    let vg_op_wide_mv = vg_op_mv
    let vg_end_wide_mv = vg_end_mv
    let tail_drop_wide_mv = tail_drop_mv
    print settle_wide_ns final_wide_mv vg_op_wide_mv vg_end_wide_mv tail_drop_wide_mv
  else
    let settle_lownoise_ns = settle_ns
    let final_lownoise_mv = final_mv
    let vg_op_lownoise_mv = vg_op_mv
    let vg_end_lownoise_mv = vg_end_mv
    let tail_drop_lownoise_mv = tail_drop_mv
    print settle_lownoise_ns final_lownoise_mv vg_op_lownoise_mv vg_end_lownoise_mv tail_drop_lownoise_mv
  end
  if settle_ns > $worst_ns
    set worst_ns = $&settle_ns
  end
end
echo settle_ns = $worst_ns
.endc

.end
