model block run: track memory and group steps in wide mode, sampled noise in both modes

.include $ROOT/spice/filter.spice

.param force=1e15 boost_p=0 boost_n=0 lownoise=0
.csparam half={vdd/2}

* supply, reference, mixer model and clock
.include $ROOT/benches/sources.inc
vmode mode 0 {lownoise*vdd}

* A hold phase charges the bootstrap capacitors, and the first 8 ns track starts from settled top plates.
* Every group then steps once in hold. All groups but P group 6 return at the start of the second track,
* which leaves the top plates a group-6 step away from the filter output, as a previous sample would.
vhold hold_src 0 pwl(0 0 5n 0 5.05n {vdd} 35n {vdd} 35.05n 0 43n 0 43.05n {vdd} 88n {vdd} 88.05n 0 96n 0 96.05n {vdd})
rw_hold hold_src hold 20
cw_hold hold 0 20f

* group inputs, one step every 3 ns from 46 ns, P group 6 held through the second track
vdp6 dp6 0 pwl(0 0 46n 0 46.05n {vdd} 99n {vdd} 99.05n 0)
vdp5 dp5 0 pwl(0 0 49n 0 49.05n {vdd} 88n {vdd} 88.05n 0)
vdp4 dp4 0 pwl(0 0 52n 0 52.05n {vdd} 88n {vdd} 88.05n 0)
vdp3 dp3 0 pwl(0 0 55n 0 55.05n {vdd} 88n {vdd} 88.05n 0)
vdp2 dp2 0 pwl(0 0 58n 0 58.05n {vdd} 88n {vdd} 88.05n 0)
vdp1 dp1 0 pwl(0 0 61n 0 61.05n {vdd} 88n {vdd} 88.05n 0)
vdp0 dp0 0 pwl(0 0 64n 0 64.05n {vdd} 88n {vdd} 88.05n 0)
vdn6 dn6 0 pwl(0 0 67n 0 67.05n {vdd} 88n {vdd} 88.05n 0)
vdn5 dn5 0 pwl(0 0 70n 0 70.05n {vdd} 88n {vdd} 88.05n 0)
vdn4 dn4 0 pwl(0 0 73n 0 73.05n {vdd} 88n {vdd} 88.05n 0)
vdn3 dn3 0 pwl(0 0 76n 0 76.05n {vdd} 88n {vdd} 88.05n 0)
vdn2 dn2 0 pwl(0 0 79n 0 79.05n {vdd} 88n {vdd} 88.05n 0)
vdn1 dn1 0 pwl(0 0 82n 0 82.05n {vdd} 88n {vdd} 88.05n 0)
vdn0 dn0 0 pwl(0 0 85n 0 85.05n {vdd} 88n {vdd} 88.05n 0)

* mixer current, the input of the .noise run
iinp 0 iinp dc 0 ac 1
iinn iinn 0 dc 0

* filter, sampler, DAC and comparator in reset, with the wires of the assembly
xfilter vdd 0 iinp iinn ibias mode outp outn filter
xs vdd 0 outp outn topp topn hold sampler
xd vdd 0 topp topn dp6 dp5 dp4 dp3 dp2 dp1 dp0 dn6 dn5 dn4 dn3 dn2 dn1 dn0 cdac
xc vdd 0 topp topn 0 cmpp cmpn comparator
cwp topp 0 10f
cwn topn 0 10f

* Hold each boosted gate at its tracking voltage for the .noise run, because at a DC operating point the
* bootstrap capacitor holds no charge. The sources stay open (1e15 ohm) during the transient.
vboostp forcep outp {boost_p}
rboostp forcep xs.gp {force}
vboostn forcen outn {boost_n}
rboostn forcen xs.gn {force}

.control
save topp topn outp outn xs.gp xs.gn hold
tran 0.1n 102n 0 0.2n

* boost at the end of the first track
let gate_p = v(xs.gp) - v(outp)
let gate_n = v(xs.gn) - v(outn)
meas tran boost_p avg gate_p from=41n to=43n
meas tran boost_n avg gate_n from=41n to=43n
set boost_p = $&boost_p
set boost_n = $&boost_n

* delay from hold at vdd/2 to the boosted gate halfway down
let gate_half = boost_p / 2
meas tran aperture trig v(hold) val=$&half rise=2 targ gate_p val=$&gate_half fall=2

* held common mode, then the differential step of each group in hold
let held = v(topp) - v(topn)
let common = (v(topp) + v(topn)) / 2
meas tran cm_v find common at=45.9n
echo side group step_v > channel_steps.txt
let index = 0
while index < 14
  let before = 45.9n + 3n * index
  let after = before + 3n
  meas tran held_before find held at=$&before
  meas tran held_after find held at=$&after
  let differential = held_before - held_after
  if index < 7
    let group = 6 - index
    echo p $&group $&differential >> channel_steps.txt
  else
    let group = 13 - index
    let differential = -differential
    echo n $&group $&differential >> channel_steps.txt
  end
  unlet held_before held_after
  let index = index + 1
end

* track memory: what the second track left of the group-6 step
meas tran held_first find held at=45.9n
meas tran held_second find held at=98.9n
meas tran kick_return find held at=101.9n
let memory = (held_first - held_second) / (kick_return - held_second)
print memory cm_v aperture boost_p boost_n
destroy all

* noise of the channel in track at the top plates, boosted gates forced, in each mode
* The gates are forced through 300 ohm. Through 1 kohm the operating point failed at ss, 0 C, sample 6.
alterparam boost_p = $boost_p
alterparam boost_n = $boost_n
alterparam force = 300
reset
noise v(topp, topn) iinp dec 10 1k 10g
let channel_wide_mv = 1000 * onoise_total
print channel_wide_mv
alterparam lownoise = 1
reset
noise v(topp, topn) iinp dec 10 1k 10g
let channel_lownoise_mv = 1000 * onoise_total
print channel_lownoise_mv
.endc

.end
