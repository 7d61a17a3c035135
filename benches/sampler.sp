* diosar sampler bench

.param units=307
.param fs={1.05*vdd*64/units}
.param vcm={0.42*vdd}
.param itest=10u
.csparam low={0.42*vdd - 1.05*vdd*64/units}
.csparam high={0.42*vdd + 1.05*vdd*64/units}
.csparam middle={0.42*vdd}

* supply
vvdd vdd 0 {vdd}

* hold from the logic with 50 ps edges: two conversions at opposite full scale, then a long track
vhold hold 0 pwl(0 0 5n 0 5.05n {vdd} 15n {vdd} 15.05n 0 23n 0 23.05n {vdd} 31n {vdd} 31.05n 0 39n 0 39.05n {vdd} 43n {vdd} 43.05n 0)

* filter output: full scale up, full scale down while holding, then a ramp over the whole range
vcm cm 0 dc {vcm} pwl(0 {vcm} 42n {vcm} 44n {vcm-fs} 50n {vcm-fs} 150n {vcm+fs+0.2})
vstepp srcp cm pwl(0 0 2n 0 2.05n {fs} 27n {fs} 27.05n {-fs} 42n {-fs} 44n 0)
vstepn srcn cm pwl(0 0 2n 0 2.05n {-fs} 27n {-fs} 27.05n {fs} 42n {fs} 44n 0)
xrp srcp inp 0 rppd w=1u l=23u m=1 b=0
xrn srcn inn 0 rppd w=1u l=23u m=1 b=0

* Sink a test current from each top plate to read the on-resistance. It is off
* during the two conversions and on at the operating point and during the ramp.
itp dacp 0 pwl(0 {itest} 1n {itest} 2n 0 44n 0 46n {itest})
itn dacn 0 pwl(0 {itest} 1n {itest} 2n 0 44n 0 46n {itest})

* sampler loaded by the DAC, with ammeters in the top-plate lines
xs vdd 0 inp inn topp topn hold sampler
vamp topp dacp 0
vamn topn dacn 0
xd vdd 0 dacp dacn 0 0 0 0 0 0 0 0 0 0 0 0 0 0 cdac

* estimated wire from each DAC spine to the sampler, and the hold line, as in the assembly
cwp dacp 0 10f
cwn dacn 0 10f
cwh hold 0 20f

* second copy for the DAC steps: sample the common mode, then switch dp0 and dp6
vhold2 hold2 0 pwl(0 0 10n 0 10.05n {vdd})
vdp0 dp0 0 pwl(0 0 14n 0 14.05n {vdd})
vdp6 dp6 0 pwl(0 0 20n 0 20.05n {vdd})
vcm2 cm2 0 {vcm}
xrp2 cm2 inp2 0 rppd w=1u l=23u m=1 b=0
xrn2 cm2 inn2 0 rppd w=1u l=23u m=1 b=0
xs2 vdd 0 inp2 inn2 topp2 topn2 hold2 sampler
xd2 vdd 0 topp2 topn2 dp6 0 0 0 0 0 dp0 0 0 0 0 0 0 0 cdac
cwp2 topp2 0 10f
cwn2 topn2 0 10f
cwh2 hold2 0 20f

.control
set wr_singlescale
set wr_vecnames

* operating point in track
op
let op_gate_v = v(xs.gp)
let op_boost_v = v(xs.gp) - v(inp)
let op_ron_ohm = (v(inp) - v(topp)) / i(vamp)
print op_gate_v op_boost_v op_ron_ohm

* on-resistance at the operating point across the input range
dc vcm 0 1 0.005
let ronp = (v(inp) - v(topp)) / i(vamp)
let ronn = (v(inn) - v(topn)) / i(vamn)
meas dc sweep_lo find v(v-sweep) when v(inp)=$&low
meas dc sweep_hi find v(v-sweep) when v(inp)=$&high
meas dc op_ron_max_p max ronp from=$&sweep_lo to=$&sweep_hi
meas dc op_ron_max_n max ronn from=$&sweep_lo to=$&sweep_hi
let op_ron_max_ohm = (op_ron_max_p + op_ron_max_n + abs(op_ron_max_p - op_ron_max_n)) / 2
print op_ron_max_ohm

* transient through two conversions and a long track
tran 20p 150n
let boostp = v(xs.gp) - v(inp)
let ronp = (v(inp) - v(topp)) / i(vamp)
let ronn = (v(inn) - v(topn)) / i(vamn)
let vheld = v(topp) - v(topn)
let vtarget = v(srcp) - v(srcn)

* write every node of the sampler for the stress of each device
wrdata sampler.txt vdd hold inp inn topp topn xs.track1 xs.hold1 xs.track2 xs.hold2 xs.track3 xs.hold3 xs.gp xs.ctopp xs.cbotp xs.nxp xs.n1p xs.gn xs.ctopn xs.cbotn xs.nxn xs.n1n

* acquisition of a full-scale step in an 8 ns track
meas tran held find vheld at=41.9n
meas tran target find vtarget at=41.9n
let acq_error_mv = 1000 * (held - target)
let acq_tau_ns = 8 / ln(2 * target / (target - held))
print acq_error_mv acq_tau_ns

* on-resistance and boost while tracking after the hold phase
meas tran t_lo when v(inp)=$&low rise=1 from=50n
meas tran t_hi when v(inp)=$&high rise=1 from=50n
meas tran t_cm when v(inp)=$&middle rise=1 from=50n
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
echo "range_low_v = $&low"
echo "range_high_v = $&high"
print ron_max_ohm ron_max_vin_v ron_cm_ohm boost_cm_v boost_min_v

* DAC unit step, total capacitance in units and MSB settling
meas tran top_reset find v(topp2) at=13.9n
meas tran top_lsb find v(topp2) at=19.9n
meas tran top_msb find v(topp2) at=29.9n
let lsb = top_reset - top_lsb
let ct_units = v(vdd)[0] / lsb
let fs_diff_v = 2 * v(vdd)[0] * 128 / ct_units
let msb_step_lsb = (top_lsb - top_msb) / lsb
let msb_error = abs(v(topp2) - top_msb) / lsb
meas tran t_settle when msb_error=0.25 fall=last
let msb_settle_ns = (t_settle - 20.05e-9) * 1e9
print ct_units fs_diff_v msb_step_lsb msb_settle_ns
.endc
.end
