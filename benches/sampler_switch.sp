* diosar sampler switch on-resistance

.param units=307
.param fs={1.05*vdd*64/units}
.param vcm={0.42*vdd}
.param itest=10u
.csparam low={0.42*vdd - 1.05*vdd*64/units}
.csparam high={0.42*vdd + 1.05*vdd*64/units}
.csparam middle={0.42*vdd}

* supply
vvdd vdd 0 {vdd}

* hold from the logic with 50 ps edges: one hold phase, then a long track
vhold hold 0 pwl(0 0 2n 0 2.05n {vdd} 10n {vdd} 10.05n 0)

* filter output: common mode ramped over the whole range while tracking
vcm cm 0 pwl(0 {vcm-fs-0.02} 16n {vcm-fs-0.02} 86n {vcm+fs+0.2})
xrp cm inp 0 rppd w=1u l=23u m=1 b=0
xrn cm inn 0 rppd w=1u l=23u m=1 b=0

* Sink a test current from each top plate to read the on-resistance. It is off
* during the hold phase, so that the held plates do not droop.
itp dacp 0 pwl(0 {itest} 1n {itest} 2n 0 10n 0 12n {itest})
itn dacn 0 pwl(0 {itest} 1n {itest} 2n 0 10n 0 12n {itest})

* sampler with ammeters in the top-plate lines
xs vdd 0 inp inn topp topn hold sampler
vamp topp dacp 0
vamn topn dacn 0

* 0.65 pF of cap_cmim in place of each DAC, its wire and the hold line
xcp dacp 0 cap_cmim w=20.8u l=20.8u m=1
xcn dacn 0 cap_cmim w=20.8u l=20.8u m=1
cwp dacp 0 10f
cwn dacn 0 10f
cwh hold 0 20f

.control
set wr_singlescale
tran 20p 90n
let boostp = v(xs.gp) - v(inp)
let ronp = (v(inp) - v(topp)) / i(vamp)
let ronn = (v(inn) - v(topn)) / i(vamn)

* on-resistance and boost while tracking after the hold phase
meas tran t_lo when v(inp)=$&low rise=1 from=12n
meas tran t_hi when v(inp)=$&high rise=1 from=12n
meas tran t_cm when v(inp)=$&middle rise=1 from=12n
meas tran ron_max_p max ronp from=$&t_lo to=$&t_hi
meas tran ron_max_n max ronn from=$&t_lo to=$&t_hi
meas tran t_ron_max max_at ronp from=$&t_lo to=$&t_hi
meas tran ron_max_at find v(inp) at=$&t_ron_max
meas tran ron_cm find ronp at=$&t_cm
meas tran boost_cm find boostp at=$&t_cm
meas tran boost_min min boostp from=$&t_lo to=$&t_hi
let ron_max_ohm = (ron_max_p + ron_max_n + abs(ron_max_p - ron_max_n)) / 2
let ron_max_vin_v = ron_max_at
let ron_cm_ohm = ron_cm
let boost_cm_v = boost_cm
let boost_min_v = boost_min
let boost_ratio = boost_cm / v(vdd)[0]
echo "range_low_v = $&low"
echo "range_high_v = $&high"
print ron_max_ohm ron_max_vin_v ron_cm_ohm boost_cm_v boost_min_v boost_ratio
.endc
.end
